* Supply decoupling: gate-oxide banks from each rail and from vcc to gnd, one MIM across the load rails
.subckt decoupling vlp vln vcc gnd

* Banks, the same in layout/decoupling.py
*   railp   48 hv NMOS fingers   vlp over gnd
*   railn   48 hv NMOS fingers   vln over gnd
*   supply   4 hv NMOS fingers   vcc over gnd
*   across   1 MIM              vlp over vln
* The gates sit on the rails, 2.6 to 3.2 V, so every channel is inverted and
* the oxide sees at most the rail. The kit's hv MOS model puts 35 ohm of gate
* resistance on each instance, and the extraction keeps every drawn finger as
* its own instance, so each bank's series resistance is about 52 ohm over its
* finger count. That resistance, not the capacitance, sets most of the ripple
* of the rail difference, so the rail banks are as many fingers as the
* simulation time allows.
* The MIM across the rails carries the fastest edges, which the banks'
* resistance holds off. It takes 9% off the ripple at fast, and the lane's MIM
* budget of 35,000 um2 leaves room for one.
.param finger_width=150u finger_length=15u

* vlp bank
xrailp1 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1   $ 10 pF a finger, 48 make 484 pF and 1.1 ohm
xrailp2 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp3 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp4 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp5 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp6 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp7 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp8 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp9 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp10 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp11 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp12 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp13 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp14 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp15 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp16 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp17 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp18 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp19 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp20 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp21 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp22 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp23 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp24 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp25 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp26 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp27 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp28 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp29 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp30 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp31 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp32 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp33 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp34 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp35 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp36 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp37 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp38 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp39 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp40 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp41 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp42 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp43 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp44 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp45 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp46 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp47 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailp48 gnd vlp gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1

* vln bank
xrailn1 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn2 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn3 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn4 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn5 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn6 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn7 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn8 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn9 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn10 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn11 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn12 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn13 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn14 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn15 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn16 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn17 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn18 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn19 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn20 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn21 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn22 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn23 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn24 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn25 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn26 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn27 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn28 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn29 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn30 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn31 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn32 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn33 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn34 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn35 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn36 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn37 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn38 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn39 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn40 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn41 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn42 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn43 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn44 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn45 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn46 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn47 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xrailn48 gnd vln gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1

* vcc bank
xsupply1 gnd vcc gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xsupply2 gnd vcc gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xsupply3 gnd vcc gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1
xsupply4 gnd vcc gnd gnd sg13_hv_nmos w={finger_width} l={finger_length} ng=1

* across the rails
xacross vlp vln cap_cmim w=74u l=74u   $ 8.2 pF, the largest MIM that the kit's DRC allows
.ends decoupling
