# Rouvane

Rouvane is a 25 Gb/s NRZ driver for a lumped, unterminated electro-absorption
modulator, built as a hard block in IHP SG13G2. It delivers at least 1.5 Vppd
into a 60 fF modulator that returns 1 to 3 mA of photocurrent. The output is
DC-coupled: each of the two 33 ohm load resistors returns to its own load rail
(`vlp`, `vln`), so the rail difference sets the modulator's reverse bias in
either sign. A 6-bit trim sink, steered by the `pol` pin into the anode-side
cascode emitter, cancels the offset that the mean photocurrent leaves across the
loads. Every current is a bench reference voltage over a kit resistor, so the
swing tracks the load resistors over process and temperature. The block carries
its own decoupling, and every bench feeds the supplies through a package model
(0.5 nH and 0.1 ohm on each of `vcc`, `vlp` and `vln`). Every leaf block is
drawn by a klayout.db script, and every bench simulates their extracted
netlists. The peaking coils stay lumped models outside the drawn core. One lane
holds less than a fifth of the MIM that the kit recommends for a whole chip, so
its supply decoupling is hv NMOS gate oxide. A Python
model in `model/`, whose parameters come from block runs of the extracted core
at each corner, carries the records too long for the sign-off (a million bits
of PRBS31, sweeps of the photocurrent, rails, vcc, vref and trim code).

```
           vcc 2.5 V                                                 vlp      vln   2.6 to 3.2 V
                                                                       |        |
                                                                  shunt coil  shunt coil
 inp --+                                                               |        |
       +- pad - coil - inbuf ---- predriver ----------- outstage ---- series coil -- outp --+
 inn --+              44 ohm     pair, followers,      switch pair   series coil -- outn --+ modulator
                      to vtt     level shift           cascodes, 2 x 33 ohm                  60 fF, 1 to 3 mA
                                    ^                  rsil tail     ^         ^
                                    | level servo      casbias ------+         +-- trimdac <-- trim[5:0], pol
                                    |                                              + keep-alive sinks
 vref ------------------------------ bias, three biasamp loops (rsil and rppd references) --------------

 vlp, vln, vcc -- decoupling: 48 hv NMOS gate-oxide fingers from each load rail to gnd, 4 from vcc, 8.2 pF of MIM across the load rails
```

## Results

All figures below come from the `signoff run signoff/rouvane.toml` of one run of
`.ci/run` on a clean clone (the sign-off run), at the four corners of the
specification, with four fixed-seed mismatch samples a corner for the bias row
and four at typical for the trim steps, and with every supply behind the
package. In that run every leaf block is its extracted layout (capacitance
only), and the coil models and the top level's wiring between the blocks are
schematic, so the "From" column says "extracted core". signoff itself labels
these rows schematic, because the coils stay schematic. The worst value over the corners,
samples and both polarities is given with the corner that sets it. The run
ended SIGNOFF OPEN: every row is met but `rail_ripple`, which stands in
`signoff/pending`, and all four planted faults were caught. The datasheet
(`doc/datasheet.rst`) gives the same figures with the minimum, typical and
maximum of each.

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| `function_tt`, bit errors, 25 Gb/s PRBS7 | 0 | 0 | tt | extracted core |
| `function`, bit errors, 25 Gb/s PRBS7 | 0 | 0 | all four | extracted core |
| `swing`, differential swing | at least 1.5 Vppd | 1.645 Vppd | slow | extracted core |
| `eye`, eye opening over swing | at least 0.70 | 0.900 | fast | extracted core |
| `vce_cascode`, cascode Vce under data | at most 2.0 V | 1.535 V | fast | extracted core |
| `vce_other`, any other npn13G2 under data | at most 1.6 V | 1.416 V | tt | extracted core |
| `bandwidth`, input to modulator | at least 18 GHz | 18.61 GHz | slow | extracted core |
| `return_loss`, differential, to 12.5 GHz | at least 10 dB | 18.70 dB | cold | extracted core |
| `bias`, error after one trim at typical | at most 50 mV | 23.0 mV | slow, sample 2 | extracted core |
| `swing_loss`, to the photocurrent | at most 15% | 7.4% | slow | extracted core |
| `power`, all supplies | at most 250 mW | 223.4 mW | tt | extracted core |
| `stability`, bias loops | at least 45 deg | 54.1 deg | fast | extracted core |
| `startup`, settling of every bias current | at most 5 us | 3.32 us | cold | extracted core |
| `model_agreement`, model eye height against the transistors | at most 10% | 5.9% | fast | model against extracted core |
| `eye32` (stretch), eye at 32 Gb/s | at least 0.50 | 0.836 | fast | extracted core |
| `energy` (stretch) | at most 4 pJ/bit | 8.94 pJ/bit | tt | extracted core, missed |

The project adds rows of its own, from the design review:

| Row | Limit | Worst | Corner | From |
|---|---|---|---|---|
| `rail_ripple`, peak to peak of `vlp - vln` at the pins under PRBS7 | at most 50 mV | 93.7 mV | fast | extracted core, missed |
| `eye_margin`, the eye ratio again, for a four-level eye | at least 0.85 | 0.900 | fast | extracted core |
| `gate_oxide`, highest voltage on a decoupling gate under data | at most 3.3 V | 3.233 V | fast | extracted core |
| `gate_oxide_startup`, the same during power-up, three supply orders | at most 3.3 V | 3.200 V | tt | extracted core |
| `peaking`, small-signal gain over its 100 MHz value | at most 3.5 dB | 2.84 dB | fast | extracted core |
| `bias_under_data`, midpoint under data less the held midpoint | at most 20 mV | 17.8 mV | fast | extracted core |
| `ends_vce_cascode`, codes 0 and 63, rails at 3.2 V, input held | at most 2.0 V | 1.557 V | cold | extracted core |
| `ends_vce_other`, the same states | at most 1.6 V | 1.398 V | slow | extracted core |
| `startup_vce_cascode`, three supply orders | at most 2.0 V | 1.828 V | fast | extracted core |
| `startup_vce_other`, three supply orders | at most 1.6 V | 1.451 V | fast | extracted core |
| `trim_step_min`, smallest DAC step over the mean step | at least 0.5 | 0.917 | tt, sample 4 | extracted core |
| `trim_step_max`, largest DAC step over the mean step | at most 1.5 | 1.072 | tt, sample 4 | extracted core |
| `tail_current`, over 0.7 vref across the tail rsil | 0.98 to 1.02 | 1.000 | all four | extracted core |
| `casbias_resistance`, each side | at most 300 ohm | 291.2 ohm | slow | extracted core |
| `model_swing`, the model's own swing at 25 Gb/s PRBS7 | at least 1.5 Vppd | 1.746 Vppd | slow | model |

The energy row is out of reach for this topology, whose load-rail blocks and
bias need about twice the 100 mW that 4 pJ/bit allows at 25 Gb/s, and it stays
printed as unmet. The ripple row is missed by nearly a factor of two. Each load
rail carries its own side's current, which steps by the tail current with every
bit, and behind 0.5 nH the rails would need about 600 pF across them to hold
50 mV. A lane may hold only a fifth of the MIM that the kit recommends for a
whole chip, so the rails decouple to gnd through hv NMOS gate oxide, and the
kit's model puts 35 ohm on the gate of every finger, so the banks' series
resistance sets most of the ripple. `signoff/pending` keeps three attempts, the
datasheet states the ripple at each corner, and the package record run
(`make -j4 package`, extracted core, before the predriver, bias amplifier and
trim DAC were redrawn with fewer fingers) found that about 134 pF across the
rail pins holds 50 mV at fast. The eye, Vce and bias rows all hold with it.

That run of `.ci/run` took 14 minutes on 8 cores, within the 30 minutes that
CI allows. `rouvane`'s rows took 431 s and its planted faults 409 s, and the
eight block configurations ran beside it in the first two minutes. Its benches
and layout steps used 68 CPU minutes (`make times`), most of them in `eye25`
(20), `photo` (14), `model` (9), `bias` (5), `eye32` (5) and `trim` (4). The
faults rerun `eye25` at four corners only after every row has run, so one
`eye25` run sets the end of each half of the run. Fewer fingers in the static
parts of the predriver, trim DAC and bias amplifier, and longer time steps where
the truncation error allows them, took a Newton iteration of the driver from
6.8 to about 4.3 ms in hand runs, and the decoupling bank's 100 devices are now
the largest share of each iteration (`doc/failures.rst`, "Sign-off over 30
minutes with every leaf drawn").

Each drawn block also passes its own `signoff run` (SIGNOFF PASS): zero DRC
errors, an LVS match, and one row on its extracted layout at tt, slow and fast.
The output stage's configuration also catches its planted missing via in LVS.

| Block | Area | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| `outstage` | 7,724 um2 | bandwidth, switch bases to modulator (GHz) | at least 21.8 | 30.93 | 22.91 | 32.69 |
| `predriver` | 34,720 um2 | bandwidth, into the switch bases (GHz) | at least 17.8 | 23.25 | 18.39 | 28.09 |
| `inbuf` | 10,477 um2 | return loss without the input coil (dB) | at least 10 | 11.08 | 10.84 | 11.26 |
| `decoupling` | 476,772 um2 | capacitance between the load rails (pF) | at least 125 | 250.6 | 241.9 | 259.6 |
| `casbias` | 22,318 um2 | DC output resistance (ohm) | at most 300 | 216.4 | 290.5 | 170.9 |
| `trimdac` | 57,678 um2 | full-scale current over 63 masters, worse polarity | 0.90 to 1.10 | 0.964 | 0.906 | 0.984 |
| `bias` | 11,508 um2 | master current over vref across its rsil | 0.98 to 1.02 | 1.000 | 1.000 | 1.000 |
| `biasamp` | 9,469 um2 | open-loop DC gain into the reference loop (dB) | at least 70 | 92.5 | 90.2 | 93.0 |

One lane, with `casbias` placed twice and `biasamp` three times, holds
671,922 um2 of leaf area, 71% of it the decoupling cell, and 27,840 um2 of MIM.
The kit recommends at most 174,800 um2 of MIM on a whole chip, so its MIM fits
6.3 lanes, and the decoupling cell holds 51.6% Activ over its own area,
under the chip's 55%. `tests/test_lane.py` reads both from the GDS.

![Eye at 25 Gb/s, tt, drawn core extracted](doc/eye25_tt.png)

The plot shows the two `eye25` records of the same run at tt (pol = 0 and
pol = vcc), folded over two unit intervals.

| Output stage | Predriver | Input buffer | Cascode bias |
|---|---|---|---|
| ![outstage](doc/layout_outstage.png) | ![predriver](doc/layout_predriver.png) | ![inbuf](doc/layout_inbuf.png) | ![casbias](doc/layout_casbias.png) |

| Trim DAC | Bias | Bias amplifier | Decoupling |
|---|---|---|---|
| ![trimdac](doc/layout_trimdac.png) | ![bias](doc/layout_bias.png) | ![biasamp](doc/layout_biasamp.png) | ![decoupling](doc/layout_decoupling.png) |

The modulator sits on another chip, and the inductance of its connection adds
to the series coil. `make -j8 interconnect` (the interconnect record run, extracted
core) ran `eye25` and `ac` at slow and fast with 0 to 300 pH on each side.
With the series coil retuned so that the two add up to 225 pH, every row of
those benches holds up to 200 pH (a 125 pH coil for 100 pH, 25 pH for 200 pH),
and at 300 pH the fast eye margin fails. The datasheet gives the details.

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11
with the packages in `requirements.txt`, and `signoff`, the project's sign-off
command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. The eight
drawn blocks end SIGNOFF PASS, and `signoff/rouvane.toml` ends SIGNOFF OPEN,
because `signoff/pending` lists its missed `rail_ripple` row. The list also holds
the energy stretch row, which is printed as unmet and gates nothing.

| Command | What it does |
|---|---|
| `make eye` | the main job: the 25 Gb/s PRBS7 eye at the typical corner, both polarities, and its plot in `doc/eye25_tt.png` |
| `make check` | the tests: pytest on the measurement code, the layouts, then `signoff run` on every configuration in `signoff/`, the CPU time of each bench and layout step, and the open items |

`.ci/run` installs the Python packages and runs `make check`. A few more targets
serve the design work and are not part of the tests.

| Command | What it does |
|---|---|
| `make layout` | the GDS of the eight drawn blocks, under `build/gds` |
| `make pictures` | the layout plots in `doc/` |
| `make -j8 crossings` | each block's short bench, `eye25` and `startup` at the crossed corners of `signoff/crossings/rouvane.toml` |
| `make -j8 interconnect` | `eye25` and `ac` at slow and fast with 0 to 300 pH between each output pad and the modulator, the series coil kept or retuned, written to `doc/interconnect.rst` |
| `make -j4 package` | `eye25` at fast with 50 to 300 pF across the load rail pins, written to `doc/package.rst` |
| `make -j2 settled` | eight PRBS7 periods at tt and fast, each period's swing and eye ratio, written to `doc/settled.rst` |
| `make -j8 model` | the `model` bench at the four corners and at vcc from 2.30 to 2.45 V at 0 C, then the model's long records and sweeps, written to `doc/model_record.rst` and the model's curves in `doc/` |
| `make curves` | the datasheet's eye plots at tt and slow, from the last sign-off run |
| `make times` | the CPU time of each bench and layout step of the last sign-off run |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `inp`, `inn` | input | CML, common mode vcc - 0.4 V, 200 mVppd and up | data |
| `outp`, `outn` | output | 1.5 to 3.2 V | modulator terminals |
| `vlp`, `vln` | supply | 2.6 to 3.2 V | load rails of `outp` and `outn`, each carrying its side's switched current |
| `vcc`, `gnd` | supply | 2.5 V within 5% | buffer, predriver, bias |
| `vref` | input | 0.500 V | bench reference; the swing is proportional to it. `vref` feeds two resistor dividers, so it draws current, and the swing follows the voltage at the pin. Drive it from a low-impedance source, as the sign-off does. |
| `t5` to `t0` | static input | 0 or vcc | trim code, about 98 uA a step |
| `pol` | static input | 0 or vcc | 0 puts the trim on `outn` (cathode at `outp`), vcc on `outp` |

## Files

| Folder | Contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the top level `rouvane.sp` |
| `layout/` | one klayout.db script for each drawn block, and the plot script |
| `bench/` | ngspice benches, fixtures (modulator, pad, package, PRBS stimulus) and the measurement scripts |
| `model/` | the Python model: its equations (`driver.py`), its block runs (`blocks.py`) and its long records (`record.py`) |
| `signoff/` | the sign-off configurations (the driver and its eight drawn blocks), the locked limits, the open items, the crossed corners in `crossings/` and the long records in `records/` |
| `tests/` | pytest cases of the measurement code, and in `faults/` the planted faults |
| `doc/` | datasheet, design review, design failures, benches and plots |

The benches, their figures and the definitions behind them are described in
`doc/benches.rst`.
