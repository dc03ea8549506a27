* Lumped EAM model: 60 fF and a photocurrent that follows the reverse voltage
.subckt modulator a b orientation light
cjunction a b 60f
* 2 mA + 1.333 mS x (V - 0.4 V), limited smoothly to 1 and 3 mA.
* V(orientation) = 1 puts the cathode on a, -1 on b. V(light) scales the
* photocurrent, and 0 leaves the capacitance alone. Both are node voltages, so a
* bench can change them without reloading the circuit.
bphoto a b i = v(light)*v(orientation)*(2m + 1m*tanh(1.333*(v(orientation)*v(a, b) - 0.4)))
.ends modulator
