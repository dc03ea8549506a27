* Two-stage hv CMOS amplifier for the bias loops
.subckt biasamp inp inm out vcc gnd

* Bias reference
xrbias pbias gnd gnd rppd w=1u l=142u $ 37 kohm, 40 uA from vcc less one Vsg
xmbias pbias pbias vcc vcc sg13_hv_pmos w=16u l=1u ng=1 $ Vsg near 1.05 V at 40 uA

* Input pair
* The pair and the mirror are each drawn common-centroid, two fingers a side.
* The pair's n-well sits at vcc. Body effect raises |Vt| and keeps the pair
* saturated over the mirror's 0.9 V with inputs down to 0.2 V.
xmtail tail pbias vcc vcc sg13_hv_pmos w=32u l=1u ng=1 $ 80 uA, twice the reference
xminm diode inm tail vcc sg13_hv_pmos w=40u l=2u ng=2 $ 80 um2 each for matching
xminp first inp tail vcc sg13_hv_pmos w=40u l=2u ng=2

* Mirror load
xmdiode diode diode gnd gnd sg13_hv_nmos w=40u l=4u ng=2 $ long, so its mismatch counts less at the input
xmmirror first diode gnd gnd sg13_hv_nmos w=40u l=4u ng=2

* Output stage
xmdriver out first gnd gnd sg13_hv_nmos w=160u l=4u ng=1 $ mirror current density at 160 uA, which keeps the systematic offset near 10 uV
xmload out pbias vcc vcc sg13_hv_pmos w=64u l=1u ng=1 $ 160 uA, four times the reference

* Miller compensation
xrzero first zero gnd rppd w=1u l=4u $ 1.1 kohm above 1/gm of the driver puts the zero in the left half plane
xcmiller zero out cap_cmim w=47u l=47u $ 3.3 pF, about 10 MHz gain-bandwidth
.ends biasamp
