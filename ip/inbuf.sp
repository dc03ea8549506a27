* Matched input buffer
.subckt inbuf inp inn outp outn vcc gnd nbias

* Termination
* We set each leg to 44 ohm (47 at slow) rather than 50. With about 130 fF of
* pad and route on each input this gives the best return loss at 12.5 GHz.
xtermp inp vtt gnd rppd w=6u l=0.75u
xtermn inn vtt gnd rppd w=6u l=0.75u

* vtt at 0.84 vcc
xvtttop vcc vtt gnd rppd w=1u l=6u $ 1.6 kohm, 0.25 mA
xvttbottom vtt gnd gnd rppd w=1u l=32u $ 8.3 kohm
xvttdecouple vtt gnd cap_cmim w=45u l=45u $ 3 pF

* Input pair
xpairp outn inp emitp gnd npn13G2 Nx=3 $ Nx=4 costs 0.5 dB of return loss
xpairn outp inn emitn gnd npn13G2 Nx=3

* Emitter degeneration
xdegres emitp emitn gnd rsil w=2u l=7u $ 29 ohm sets a gain of 2.1
xdegcap emitp emitn cap_cmim w=24u l=24u $ 860 fF, 2 dB of peaking at slow, for the bandwidth that the damped output gives up

* Loads
xloadp vcc outp gnd rsil w=3u l=30u $ 73 ohm, 0.28 V drop at the sink current
xloadn vcc outn gnd rsil w=3u l=30u

* Tail sinks
* One sink per emitter keeps the degeneration resistor free of DC, so the
* sink drains stay above 1.0 V at the cold corner.
xsinkp emitp nbias sinksourcep gnd sg13_hv_nmos w=160u l=0.5u ng=4 $ 3.9 mA at the nbias density
xsinkresp sinksourcep gnd gnd rsil w=8u l=143u
xsinkn emitn nbias sinksourcen gnd sg13_hv_nmos w=160u l=0.5u ng=4
xsinkresn sinksourcen gnd gnd rsil w=8u l=143u
.ends inbuf
