* Pad fixture for the benches
.subckt pad pad vdd gnd
* 80 um TopMetal2 pad
cpad pad gnd 50f

* ESD clamps
xclampvdd vdd pad gnd diodevdd_2kv
xclampvss vdd pad gnd diodevss_2kv
.ends pad
