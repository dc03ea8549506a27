* Rouvane top level: leaf blocks and peaking coils, wiring only
.subckt rouvane inp inn outp outn vlp vln vcc gnd vref t5 t4 t3 t2 t1 t0 pol series=225p

* input coils and pad route
* Each coil splits the pad's capacitance from the buffer's, which lifts the
* return loss at 12.5 GHz by about 8 dB and adds a little bandwidth.
xinputp inp inputp gnd coil l=250p
xinputn inn inputn gnd coil l=250p
xroutep inp gnd cparasitic c=15f
xrouten inn gnd cparasitic c=15f

* data path
xinbuf inputp inputn bufp bufn vcc gnd nbias inbuf
xpredriver bufp bufn basep basen vcc gnd nbias servo predriver
xoutstage corep coren loadp loadn basep basen casbp casbn casp casn tail gnd outstage

* peaking coils
xshuntp vlp loadp gnd coil l=20p
xshuntn vln loadn gnd coil l=20p
* The series coil and the interconnect to the modulator add, so a bench with
* interconnect passes a smaller series coil.
xseriesp corep outp gnd coil l={series}
xseriesn coren outn gnd coil l={series}

* cascode bases
xcasbiasp vlp casbp nbias gnd casbias
xcasbiasn vln casbn nbias gnd casbias

* bias trim
xtrimdac casp casn pol t5 t4 t3 t2 t1 t0 tbias trimsense trimref nbias vref vcc gnd trimdac

* supply decoupling
xdecoupling vlp vln vcc gnd decoupling

* bias loops
xbias vcc gnd vref nbias refsense servoref bias
xrefamp vref refsense nbias vcc gnd biasamp
xtrimamp trimref trimsense tbias vcc gnd biasamp
xservoamp tail servoref servo vcc gnd biasamp
.ends rouvane
