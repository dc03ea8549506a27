* Lumped EAM model: 60 fF and a photocurrent that follows the reverse voltage
.subckt modulator a b orientation=1 photo=1
cjunction a b 60f
* 2 mA + 1.333 mS x (V - 0.4 V), limited smoothly to 1 and 3 mA.
* orientation = 1 puts the cathode on a, -1 on b. photo = 0 leaves the capacitance alone.
bphoto a b i = {photo*orientation}*(2m + 1m*tanh(1.333*({orientation}*v(a, b) - 0.4)))
.ends modulator
