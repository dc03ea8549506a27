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

RESULTS_TABLE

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
