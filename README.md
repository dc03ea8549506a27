# Rouvane

Rouvane is a 25 Gb/s NRZ driver for a lumped, unterminated electro-absorption
modulator, built as a hard block in IHP SG13G2. It delivers at least 1.5 Vppd
into a 60 fF modulator that returns 1 to 3 mA of photocurrent. The output is
DC-coupled: each of the two 33 ohm load resistors returns to its own load rail
(`vlp`, `vln`), so the rail difference sets the modulator's reverse bias in
either sign. A 6-bit trim sink, steered by the `pol` pin into the anode-side
cascode emitter, cancels the offset that the mean photocurrent leaves across the
loads. Every current is a bench reference voltage over a kit resistor, so the
swing tracks the load resistors over process and temperature.

```
           vcc 2.5 V                                          vlp      vln   2.6 to 3.2 V
                                                                |        |
                                                           shunt coil  shunt coil
 inp --+                                                        |        |
       +- pad - inbuf ---- predriver ----------- outstage ---- series coil -- outp --+
 inn --+        44 ohm     pair, followers,      switch pair   series coil -- outn --+ modulator
                to vtt     level shift           cascodes, 2 x 33 ohm                  60 fF, 1 to 3 mA
                              ^                  rsil tail     ^         ^
                              | level servo      casbias ------+         +-- trimdac <-- trim[5:0], pol
                              |                                              + keep-alive sinks
 vref ------------------------ bias, three biasamp loops (rsil and rppd references) --------------
```

## Results

All figures below come from one `signoff run signoff/rouvane.toml` of the schematic
(no layout is drawn yet) at the four corners of the specification, with four
fixed-seed mismatch samples a corner for the bias row. The worst value over the
corners, samples and both polarities is given with the corner that sets it. The
run ended SIGNOFF OPEN, with the model row open.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| `function_tt`, bit errors, 25 Gb/s PRBS7 | 0 | 0 | tt | schematic |
| `function`, bit errors, 25 Gb/s PRBS7 | 0 | 0 | all four | schematic |
| `swing`, differential swing | at least 1.5 Vppd | 1.648 Vppd | slow | schematic |
| `eye`, eye opening over swing | at least 0.70 | 0.756 | fast | schematic |
| `vce_cascode`, cascode Vce under data | at most 2.0 V | 1.555 V | fast | schematic |
| `vce_other`, any other npn13G2 under data | at most 1.6 V | 1.413 V | tt | schematic |
| `bandwidth`, input to modulator | at least 18 GHz | 18.95 GHz | slow | schematic |
| `return_loss`, differential, to 12.5 GHz | at least 10 dB | 10.98 dB | slow | schematic |
| `bias`, error after one trim at typical | at most 50 mV | 20.5 mV | slow, sample 2 | schematic |
| `swing_loss`, to the photocurrent | at most 15% | 8.3% | slow | schematic |
| `power`, all supplies | at most 250 mW | 220.6 mW | tt | schematic |
| `stability`, bias loops | at least 45 deg | 78.3 deg | fast | schematic |
| `startup`, settling of every bias current | at most 5 us | 3.49 us | cold | schematic |
| `model_agreement` | at most 10% | not built | | open |
| `eye32` (stretch), eye at 32 Gb/s | at least 0.50 | 0.961 | cold | schematic |
| `energy` (stretch) | at most 4 pJ/bit | 8.82 pJ/bit | tt | schematic, missed |

The project adds rows of its own, from the design review:

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| `startup_vce_cascode`, three supply orders | at most 2.0 V | 1.972 V | fast | schematic |
| `startup_vce_other`, three supply orders | at most 1.6 V | 1.547 V | slow | schematic |
| `tail_current`, over 0.7 vref across the tail rsil | 0.98 to 1.02 | 1.000 | all four | schematic |
| `casbias_resistance`, each side | at most 300 ohm | 290.9 ohm | slow | schematic |

The energy row is out of reach for this topology, whose load-rail blocks and
bias need about twice the 100 mW that 4 pJ/bit allows at 25 Gb/s, and it stays
printed as unmet. The benches of the
same run take about 50 CPU minutes in all, most of it in the three PRBS benches
(`make times`).

![Eye at 25 Gb/s, schematic at tt](doc/eye25_tt.png)

The plot shows the two `eye25` records of the same run at tt (pol = 0 and
pol = vcc), folded over two unit intervals.

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11
with the packages in `requirements.txt`, and `signoff`, the project's sign-off
command. Only a `signoff run` that ends in SIGNOFF PASS is signed off; the
present state is SIGNOFF OPEN, with every open item listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make eye` | the main job: the 25 Gb/s PRBS7 eye at the typical corner, both polarities, and its plot in `doc/eye25_tt.png` |
| `make check` | the tests: pytest on the measurement code, then `signoff run` on every configuration in `signoff/`, the analysis time of each bench and the open items |

`.ci/run` installs the Python packages and runs `make check`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `inp`, `inn` | input | CML, common mode vcc - 0.4 V, 200 mVppd and up | data |
| `outp`, `outn` | output | 1.5 to 3.2 V | modulator terminals |
| `vlp`, `vln` | supply | 2.6 to 3.2 V | load rails of `outp` and `outn` |
| `vcc`, `gnd` | supply | 2.5 V within 5% | buffer, predriver, bias |
| `vref` | input | 0.500 V | bench reference; the swing is proportional to it |
| `t5` to `t0` | static input | 0 or vcc | trim code, about 100 uA a step |
| `pol` | static input | 0 or vcc | 0 puts the trim on `outn` (cathode at `outp`), vcc on `outp` |

## Files

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `rouvane.sp` |
| `bench/` | ngspice benches, fixtures (modulator, pad, PRBS stimulus) and the measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest cases of the measurement code |
| `doc/` | design review, design failures and plots |

The benches, their figures and the definitions behind them are described in
`doc/benches.rst`.
