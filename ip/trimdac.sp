* Six-bit trim sink with polarity steering and keep-alive sinks
.subckt trimdac casp casn pol t5 t4 t3 t2 t1 t0 tbias trimsense trimref nbias vref vcc gnd

* trimref, half of vref
xrefhigh vref trimref gnd rppd w=1u l=100u             $ two equal units, 10 uA from vref
xreflow trimref gnd gnd rppd w=1u l=100u
xrefcap trimref gnd cap_cmim w=40u l=40u               $ 2.4 pF

* Trim master
* An hv NMOS unit gains about 5% between 0.4 V and 2 V of drain, so the master
* drain is held near the DAC node by a small copy of the steering pair.
xmaster masterdrain tbias trimsense gnd sg13_hv_nmos w=40u l=1u ng=1  $ one unit, 100 uA
xrmaster trimsense gnd gnd rppd w=2u l=19u             $ 2.5 kohm, trimref over it is 100 uA
xmasterp vcc select masterdrain gnd sg13_hv_nmos w=15u l=0.5u ng=1   $ 1/40 of the pair, mid-scale density
xmastern vcc reference masterdrain gnd sg13_hv_nmos w=15u l=0.5u ng=1

* Units
* Every unit is its own instance, so each draws its own mismatch.

* Bit 5
xswitch5 dac t5 bit5 gnd sg13_hv_nmos w=160u l=0.5u ng=2  $ 5 um a unit, 45 to 65 mV at full current at tt
xunit5_0 bit5 tbias source5_0 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_0 source5_0 gnd gnd rppd w=2u l=19u
xunit5_1 bit5 tbias source5_1 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_1 source5_1 gnd gnd rppd w=2u l=19u
xunit5_2 bit5 tbias source5_2 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_2 source5_2 gnd gnd rppd w=2u l=19u
xunit5_3 bit5 tbias source5_3 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_3 source5_3 gnd gnd rppd w=2u l=19u
xunit5_4 bit5 tbias source5_4 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_4 source5_4 gnd gnd rppd w=2u l=19u
xunit5_5 bit5 tbias source5_5 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_5 source5_5 gnd gnd rppd w=2u l=19u
xunit5_6 bit5 tbias source5_6 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_6 source5_6 gnd gnd rppd w=2u l=19u
xunit5_7 bit5 tbias source5_7 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_7 source5_7 gnd gnd rppd w=2u l=19u
xunit5_8 bit5 tbias source5_8 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_8 source5_8 gnd gnd rppd w=2u l=19u
xunit5_9 bit5 tbias source5_9 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_9 source5_9 gnd gnd rppd w=2u l=19u
xunit5_10 bit5 tbias source5_10 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_10 source5_10 gnd gnd rppd w=2u l=19u
xunit5_11 bit5 tbias source5_11 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_11 source5_11 gnd gnd rppd w=2u l=19u
xunit5_12 bit5 tbias source5_12 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_12 source5_12 gnd gnd rppd w=2u l=19u
xunit5_13 bit5 tbias source5_13 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_13 source5_13 gnd gnd rppd w=2u l=19u
xunit5_14 bit5 tbias source5_14 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_14 source5_14 gnd gnd rppd w=2u l=19u
xunit5_15 bit5 tbias source5_15 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_15 source5_15 gnd gnd rppd w=2u l=19u
xunit5_16 bit5 tbias source5_16 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_16 source5_16 gnd gnd rppd w=2u l=19u
xunit5_17 bit5 tbias source5_17 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_17 source5_17 gnd gnd rppd w=2u l=19u
xunit5_18 bit5 tbias source5_18 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_18 source5_18 gnd gnd rppd w=2u l=19u
xunit5_19 bit5 tbias source5_19 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_19 source5_19 gnd gnd rppd w=2u l=19u
xunit5_20 bit5 tbias source5_20 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_20 source5_20 gnd gnd rppd w=2u l=19u
xunit5_21 bit5 tbias source5_21 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_21 source5_21 gnd gnd rppd w=2u l=19u
xunit5_22 bit5 tbias source5_22 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_22 source5_22 gnd gnd rppd w=2u l=19u
xunit5_23 bit5 tbias source5_23 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_23 source5_23 gnd gnd rppd w=2u l=19u
xunit5_24 bit5 tbias source5_24 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_24 source5_24 gnd gnd rppd w=2u l=19u
xunit5_25 bit5 tbias source5_25 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_25 source5_25 gnd gnd rppd w=2u l=19u
xunit5_26 bit5 tbias source5_26 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_26 source5_26 gnd gnd rppd w=2u l=19u
xunit5_27 bit5 tbias source5_27 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_27 source5_27 gnd gnd rppd w=2u l=19u
xunit5_28 bit5 tbias source5_28 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_28 source5_28 gnd gnd rppd w=2u l=19u
xunit5_29 bit5 tbias source5_29 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_29 source5_29 gnd gnd rppd w=2u l=19u
xunit5_30 bit5 tbias source5_30 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_30 source5_30 gnd gnd rppd w=2u l=19u
xunit5_31 bit5 tbias source5_31 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit5_31 source5_31 gnd gnd rppd w=2u l=19u

* Bit 4
xswitch4 dac t4 bit4 gnd sg13_hv_nmos w=80u l=0.5u ng=1
xunit4_0 bit4 tbias source4_0 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_0 source4_0 gnd gnd rppd w=2u l=19u
xunit4_1 bit4 tbias source4_1 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_1 source4_1 gnd gnd rppd w=2u l=19u
xunit4_2 bit4 tbias source4_2 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_2 source4_2 gnd gnd rppd w=2u l=19u
xunit4_3 bit4 tbias source4_3 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_3 source4_3 gnd gnd rppd w=2u l=19u
xunit4_4 bit4 tbias source4_4 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_4 source4_4 gnd gnd rppd w=2u l=19u
xunit4_5 bit4 tbias source4_5 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_5 source4_5 gnd gnd rppd w=2u l=19u
xunit4_6 bit4 tbias source4_6 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_6 source4_6 gnd gnd rppd w=2u l=19u
xunit4_7 bit4 tbias source4_7 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_7 source4_7 gnd gnd rppd w=2u l=19u
xunit4_8 bit4 tbias source4_8 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_8 source4_8 gnd gnd rppd w=2u l=19u
xunit4_9 bit4 tbias source4_9 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_9 source4_9 gnd gnd rppd w=2u l=19u
xunit4_10 bit4 tbias source4_10 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_10 source4_10 gnd gnd rppd w=2u l=19u
xunit4_11 bit4 tbias source4_11 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_11 source4_11 gnd gnd rppd w=2u l=19u
xunit4_12 bit4 tbias source4_12 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_12 source4_12 gnd gnd rppd w=2u l=19u
xunit4_13 bit4 tbias source4_13 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_13 source4_13 gnd gnd rppd w=2u l=19u
xunit4_14 bit4 tbias source4_14 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_14 source4_14 gnd gnd rppd w=2u l=19u
xunit4_15 bit4 tbias source4_15 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit4_15 source4_15 gnd gnd rppd w=2u l=19u

* Bit 3
xswitch3 dac t3 bit3 gnd sg13_hv_nmos w=40u l=0.5u ng=1
xunit3_0 bit3 tbias source3_0 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit3_0 source3_0 gnd gnd rppd w=2u l=19u
xunit3_1 bit3 tbias source3_1 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit3_1 source3_1 gnd gnd rppd w=2u l=19u
xunit3_2 bit3 tbias source3_2 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit3_2 source3_2 gnd gnd rppd w=2u l=19u
xunit3_3 bit3 tbias source3_3 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit3_3 source3_3 gnd gnd rppd w=2u l=19u
xunit3_4 bit3 tbias source3_4 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit3_4 source3_4 gnd gnd rppd w=2u l=19u
xunit3_5 bit3 tbias source3_5 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit3_5 source3_5 gnd gnd rppd w=2u l=19u
xunit3_6 bit3 tbias source3_6 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit3_6 source3_6 gnd gnd rppd w=2u l=19u
xunit3_7 bit3 tbias source3_7 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit3_7 source3_7 gnd gnd rppd w=2u l=19u

* Bit 2
xswitch2 dac t2 bit2 gnd sg13_hv_nmos w=20u l=0.5u ng=1
xunit2_0 bit2 tbias source2_0 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit2_0 source2_0 gnd gnd rppd w=2u l=19u
xunit2_1 bit2 tbias source2_1 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit2_1 source2_1 gnd gnd rppd w=2u l=19u
xunit2_2 bit2 tbias source2_2 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit2_2 source2_2 gnd gnd rppd w=2u l=19u
xunit2_3 bit2 tbias source2_3 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit2_3 source2_3 gnd gnd rppd w=2u l=19u

* Bit 1
xswitch1 dac t1 bit1 gnd sg13_hv_nmos w=10u l=0.5u ng=1
xunit1_0 bit1 tbias source1_0 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit1_0 source1_0 gnd gnd rppd w=2u l=19u
xunit1_1 bit1 tbias source1_1 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit1_1 source1_1 gnd gnd rppd w=2u l=19u

* Bit 0
xswitch0 dac t0 bit0 gnd sg13_hv_nmos w=5u l=0.5u ng=1
xunit0_0 bit0 tbias source0_0 gnd sg13_hv_nmos w=40u l=1u ng=1
xrunit0_0 source0_0 gnd gnd rppd w=2u l=19u

* Steering reference
* A replica at the pair's full-scale density sits on 2 kohm, so the DAC node
* stays near 0.45 V over the corners. A plain fraction of vcc would move it
* by 0.3 V and either starve the units or push the pair into triode.
xreftop vcc reference gnd rppd w=2u l=36u              $ about 210 uA
xreplica reference reference replica gnd sg13_hv_nmos w=20u l=0.5u ng=1  $ 1/30 of the pair
xreplicasource replica gnd gnd rppd w=2u l=17u
xrefdecouple reference gnd cap_cmim w=36u l=36u        $ 1.9 pF

* Polarity divider
* select sits 0.38 of the way from reference to pol: about 0.4 V above the
* reference with pol high, 0.55 V below it with pol low.
xpoltop pol select gnd rppd w=0.5u l=313u
xpolbottom select reference gnd rppd w=0.5u l=192u
xseldecouple select gnd cap_cmim w=36u l=36u

* Steering pair
xsteerp casp select dac gnd sg13_hv_nmos w=600u l=0.5u ng=6    $ 0.3 pF off, 0.7 pF on in saturation
xsteern casn reference dac gnd sg13_hv_nmos w=600u l=0.5u ng=6

* Keep-alive sinks
xkeepp casp nbias keepsourcep gnd sg13_hv_nmos w=16u l=0.5u ng=1  $ 0.4 mA at the nbias density
xrkeepp keepsourcep gnd gnd rsil w=0.8u l=143u
xkeepn casn nbias keepsourcen gnd sg13_hv_nmos w=16u l=0.5u ng=1
xrkeepn keepsourcen gnd gnd rsil w=0.8u l=143u

.ends trimdac
