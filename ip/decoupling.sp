* Supply decoupling: MIM banks across the load rails and to ground
.subckt decoupling vlp vln vcc gnd

* Units, the same in layout/decoupling.py
*   undamped   6 MIM   vlp over vln
*   damped    12 MIM   vlp over damp
*   damping    4 rppd  damp to vln
*   commonp    1 MIM   vlp over gnd
*   commonn    1 MIM   vln over gnd
*   supply     1 MIM   vcc over gnd
* The kit's DRC allows at most 5625 um2 a MIM, so each MIM is a 74 um square of
* 8.2 pF on a line of its own (cap_cmim takes no m). The kit also recommends at
* most 174,800 um2 of MIM on a whole chip. The other leaf blocks hold about
* 40,000 um2, so this cell stops at 21 units (115,000 um2), which is far less
* than the 600 pF across the rails that would hold their ripple under 50 mV.
.param mim_side=74u damping_width=50u damping_length=2.04u

* undamped bank
xundamped1 vlp vln cap_cmim w={mim_side} l={mim_side}   $ 49 pF carries the bit-rate part of the switched rail current
xundamped2 vlp vln cap_cmim w={mim_side} l={mim_side}
xundamped3 vlp vln cap_cmim w={mim_side} l={mim_side}
xundamped4 vlp vln cap_cmim w={mim_side} l={mim_side}
xundamped5 vlp vln cap_cmim w={mim_side} l={mim_side}
xundamped6 vlp vln cap_cmim w={mim_side} l={mim_side}

* damped bank
xdamped1 vlp damp cap_cmim w={mim_side} l={mim_side}     $ 98 pF, damped, holds the rails against the package
xdamped2 vlp damp cap_cmim w={mim_side} l={mim_side}
xdamped3 vlp damp cap_cmim w={mim_side} l={mim_side}
xdamped4 vlp damp cap_cmim w={mim_side} l={mim_side}
xdamped5 vlp damp cap_cmim w={mim_side} l={mim_side}
xdamped6 vlp damp cap_cmim w={mim_side} l={mim_side}
xdamped7 vlp damp cap_cmim w={mim_side} l={mim_side}
xdamped8 vlp damp cap_cmim w={mim_side} l={mim_side}
xdamped9 vlp damp cap_cmim w={mim_side} l={mim_side}
xdamped10 vlp damp cap_cmim w={mim_side} l={mim_side}
xdamped11 vlp damp cap_cmim w={mim_side} l={mim_side}
xdamped12 vlp damp cap_cmim w={mim_side} l={mim_side}

* damping
* Near the characteristic impedance of the package loop (1 nH) and the 150 pF bank.
xdamping1 damp vln gnd rppd w={damping_width} l={damping_length}  $ 12.0 ohm with its heads, 3.0 ohm in all at typical
xdamping2 damp vln gnd rppd w={damping_width} l={damping_length}
xdamping3 damp vln gnd rppd w={damping_width} l={damping_length}
xdamping4 damp vln gnd rppd w={damping_width} l={damping_length}

* common-mode return
xcommonp1 vlp gnd cap_cmim w={mim_side} l={mim_side}    $ common-mode return of each load rail
xcommonn1 vln gnd cap_cmim w={mim_side} l={mim_side}

* vcc
xsupply1 vcc gnd cap_cmim w={mim_side} l={mim_side}     $ beside the vcc pin
.ends decoupling
