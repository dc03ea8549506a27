* Predriver: limiting pair, emitter followers, servo-set level shift into the switch bases
.subckt predriver inp inn outp outn vcc gnd nbias servo

* limiting pair, colp follows inp
xpairp colm inp pairtail gnd npn13G2 Nx=4       $ 6 mA a side sits near peak fT
xpairn colp inn pairtail gnd npn13G2 Nx=4
xloadp vcc colp gnd rsil w=6u l=27u              $ 33 ohm, 0.4 V a side at 12 mA
xloadm vcc colm gnd rsil w=6u l=27u
xtail pairtail nbias tailsrc gnd sg13_hv_nmos w=480u l=0.5u ng=8   $ 12 mA at the nbias density
xtailr tailsrc gnd gnd rsil w=24u l=143u

* emitter followers, each with its own fixed sink
xfolp vcc colp folp gnd npn13G2 Nx=6             $ 9 mA drives the 0.3 pF switch base past 45 GHz
xfolm vcc colm folm gnd npn13G2 Nx=6
xsinkp folp nbias sinkpsrc gnd sg13_hv_nmos w=360u l=0.5u ng=12  $ 30 um fingers, 0.7 GHz under 10 um ones at slow from gate resistance
xsinkpr sinkpsrc gnd gnd rsil w=18u l=143u
xsinkm folm nbias sinkmsrc gnd sg13_hv_nmos w=360u l=0.5u ng=12
xsinkmr sinkmsrc gnd gnd rsil w=18u l=143u

* level shift, only this current follows the servo and it may reach zero
xshiftp folp outp gnd rsil w=2u l=42u             $ 150 ohm, up to 0.45 V at 3 mA
xshiftm folm outn gnd rsil w=2u l=42u
xbypassp folp outp cap_cmim w=36u l=36u          $ 2 pF against about 0.3 pF of switch base
xbypassm folm outn cap_cmim w=36u l=36u
xlevelp outp servo levelpsrc gnd sg13_hv_nmos w=120u l=0.5u ng=6
xlevelpr levelpsrc gnd gnd rsil w=6u l=143u
xlevelm outn servo levelmsrc gnd sg13_hv_nmos w=120u l=0.5u ng=6
xlevelmr levelmsrc gnd gnd rsil w=6u l=143u
.ends predriver
