# goalband_frontend

goalband_frontend is a 2.44 GHz direct-conversion receive front end on SKY130
(sky130A, 1.8 V devices). The 50 ohm antenna pin is DC-coupled to a common-gate
LNA, and the LNA's current reaches the I and Q mixers through a 1:1 current
mirror, so there is no coupling capacitor in the RF path. Two single-balanced
mixers with res_high_po loads drive resistively loaded baseband amplifiers.
A test mode lets a production tester drive the LO single-ended through a
transmission-gate mux, and a SystemVerilog controller sets the mode from a
serial word. A bias block holds the mirror current with a slow servo and
carries a monitor mux.

```
 rf_in ── pad ──┬── Ls (Q 10) ── vss        vdd ── Rp ── MP ──┐
                └── M1 source, gate vg_lna                     │
                    M1 drain ─────────────────────────────────x──┬── switch replica (gate vcm_lo) ── M2 diode
                                          x_tank (9 nH)  ── x ───┼── M3I ── I switches ── RL ── bb_amp ── out_ip/out_in
                                                                 └── M3Q ── Q switches ── RL ── bb_amp ── out_qp/out_qn
 lo_ip lo_in lo_qp lo_qn ── lo_mux ── switch gates, LO common mode vcm_lo
 ibias ── bias: reference mirror, MP mirror (vg_p), ID2 servo (vg_lna), vtail, monitor mux ── mon
 clk rst_n sen sdi ── test_ctrl (d_cosim) ── mission test_i test_q mon_x mon_g mon_t pd
```

## Results

The extracted column is the clean-clone CI run of commit bf8eb00
(2026-12-20): `signoff run signoff/frontend.toml` with the core extracted by
Magic from its drawn layout and the other blocks (bias, baseband amplifiers,
LO mux) from their SPICE netlists. The schematic column is `make
schematic-run`, the same run with the core simulated from its SPICE files, on
commit e733d4c, before the model, the controller's bench and flow and the
shorter chain record; it was not repeated, so the new rows have no schematic
figure. Each figure is the worst of the five corners (tt 1.8 V 27 C, ss 1.62 V
and ff 1.98 V at -40 and 105 C), which is named, or of the 20 mismatch samples
at typical.

| Row | Limit | Schematic | Extracted core | Bench |
|---|---|---|---|---|
| Conversion gain, lower of I and Q | at least 20 dB | 26.69 dB (ff_hot) | 25.99 dB (ss_hot) | conv |
| Whole circuit with the controller, lower of I and Q | at least 20 dB | 26.71 dB (ff_hot) | 26.01 dB (ss_hot) | chain |
| Input S11, worst in 2.400 to 2.4835 GHz | at most -8 dB | -11.21 dB (ff_cold) | -12.14 dB (ff_cold) | sparam |
| Rollett K, lowest from 0.1 to 10 GHz | at least 1 | 3.73 (ff_cold) | 1.78 (tt) | sparam |
| Noise figure to the I transconductor's drain current | at most 8 dB | 7.73 dB (ss_hot) | 7.46 dB (ss_hot) | noise |
| Test-LO minus mission gain, I / Q | within 3 dB | -1.23 / -1.21 dB (ss_cold) | -0.74 / -0.72 dB (ss_cold) | conv |
| Supply current, mission window (tt only) | at most 13 mA | 3.92 mA | 3.92 mA | chain |
| Gain under mismatch, lowest of 20 samples | at least 20 dB | 29.10 dB | 28.08 dB | iq |
| Model minus transistors, conversion gain | within 1 dB | | -0.04 to +0.60 dB (ss_cold) | model |
| Model's own conversion gain, lower of I and Q | at least 20 dB (project row) | | 25.99 dB (ss_hot) | model |
| Controller testbench failures | none | | 0 of 7022 checks | ctrl_sim |
| Controller outputs unknown after reset | none | | 0 | ctrl_sim |
| Controller setup slack, slow and fast corners, 5 % derate | at least 0 ns | | 1.052 ns | ctrl_flow |
| Controller hold slack, slow and fast corners, 5 % derate | at least 0 ns | | 0.253 ns | ctrl_flow |
| Controller detailed-route violations | none | | 0 | ctrl_flow |
| Servo phase margin | at least 45 degrees | 55.4 degrees (ff_cold) | 55.9 degrees (ff_cold) | servo |
| ID2 after the supply ramp | 64 to 96 uA (project row) | 76.2 uA (ff_hot) | 76.0 uA (ss_hot) | servo |
| ID2 after power-down | 64 to 96 uA (project row) | 76.2 uA (ff_hot) | 76.0 uA (ss_hot) | servo |
| ID2 under mismatch, 20 samples | 64 to 96 uA (project row) | 74.4 to 89.8 uA | 70.3 to 85.8 uA | servo |
| Mirror RF ratio, M3I over M2 at 2.44 GHz | 0.9 to 1.1 (project row) | 1.037 (ff_cold) | 1.035 (ff_cold) | mirror |
| Q relative to I at the outputs | 85 to 95 degrees (project row) | 90.25 (ss_cold) | 90.11 (ss_cold) | conv |
| LO mux on-resistance, worst path | at most 570 ohm (project row) | 378 ohm (ss_cold) | 378 ohm (ss_cold) | lo_mux |
| LO mux mode checks | no failure (project row) | 0 | 0 | lo_mux |
| LO mux mode checks, ff_hot at 1.62 V | no failure (project row) | | 1 failure, not met | lo_mux |
| LO mux device voltage, largest | at most 2.0 V (project row) | 1.990 V (ff_hot) | 1.990 V (ff_hot) | lo_mux |
| LO mux junction forward bias, largest | at most 0.2 V (project row) | 0.117 V (ss_cold) | 0.117 V (ss_cold) | lo_mux |
| Receiver DSB noise figure, estimate from .noise (tt) | at most 10 dB (stretch) | 8.01 dB | 7.52 dB | noise |
| I/Q gain mismatch, sigma of 20 samples | at most 0.2 dB (stretch) | 0.40 dB | 0.35 dB | iq |

The lo_mux bench simulates the LO mux and its mixer load from their SPICE
files in both runs, so its figures are the same. Every binding row of the
specification is met at every corner. One project row is not met: run once
at crossed corners outside CI, the LO mux leaked 117 uA through its disabled
paths on fast devices at 105 C and 1.62 V, and that case is now the row
`lo_mux_modes_low_supply`, which stands in `signoff/pending`. The I/Q gain
mismatch, a stretch row, is missed. The design notes give the causes of both.

The Verilog-A model (`model/frontend.va`) takes its parameters from block
decks at each corner and runs the same mission-mode stimulus as the
transistors. From `make p1db` on the tree of commit 782f217, its input P1dB
is -21.6 dBm at tt (-17.9 to -24.4 dBm over the corners). A transistor
transient at that level (tt, extracted core) has compressed by 2.5 dB, and
the transistors' own P1dB is near -23 dBm. `doc/datasheet.rst` has the
sweeps, the electrical table and the tester procedure with its gain window,
23.5 to 34.5 dB, from the conv and iq runs of the CI run below.

The drawn core is signed off on its own by `signoff run signoff/core.toml`
in the same CI run: zero DRC errors in the kit's KLayout deck and in Magic, an
LVS match, S11 of -12.14 dB at worst (ff_cold) with the pad, Ls, the x tank and
the bias block around it, and both planted faults caught. The core measures
174.9 by 70.0 um (12,239 um2). `doc/core_layout.png` shows it.

![core layout](doc/core_layout.png)

The design notes (`doc/design_notes.rst`) keep the failures met so far, the
attempts on missed rows and the departures from the plan, and
`doc/design_review.rst` the review cases and their runs.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_in | in | antenna, 50 ohm, DC at 0 V through Ls |
| lo_ip lo_in lo_qp lo_qn | in | quadrature LO, 1.0 V common mode, 0.4 V peak per side; in test mode one 0.6 V peak tone on lo_ip |
| ibias | in | 100 uA into the pin |
| clk | in | 100 MHz test clock |
| rst_n | in | asynchronous reset, active low |
| sen sdi | in | serial test word, sampled on the rising clock edge |
| out_ip out_in out_qp out_qn | out | baseband I and Q |
| mon | out | analog monitor, high impedance when unselected |
| vdd vss | supply | 1.62 to 1.98 V |

The test word is 8 bits, MSB first while sen is high, taken when sen falls:
key 101 in bits 7:5, pd in bit 4, the monitor select in bits 3:2 (00 off,
01 x, 10 vg_lna, 11 vtail) and the mode in bits 1:0 (00 mission, 01 test-LO I,
10 test-LO Q). A word of the wrong length, key or mode is dropped and raises
word_error until the next good word.

## Running it

The project needs the sign-off command `signoff`, which is installed on this
machine, together with ngspice 45, Icarus Verilog, xschem, Magic and the
sky130A kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

The main job, the whole circuit with the controller at typical (about 9 CPU
minutes):

    make chain

The tests, which `.ci/run` calls: pytest on the measurement package and the
controller's co-simulation, then `signoff run` on every configuration in
`signoff/`, then the pending list:

    make test

The core layout (`build/layout/core.gds`) comes from `make layout`, which
`make all` includes, and `make layout-png` redraws `doc/core_layout.png`.
The Python packages (numpy, scipy, scikit-rf, pytest) go into `build/venv`.
The same run with the core simulated from its schematic, for comparison, is
`make schematic-run`.

The Verilog-A model (`model/frontend.va`) is compiled by OpenVAF into
`build/model/frontend.osdi` by `make all`. Its sweeps are kept out of CI:
`make p1db` and `make blockers` run it at every corner, each corner with its
parameters from its own block decks, and record each corner's tables, log and
figures (or its failure) under `build/sweeps/`. `make datasheet` turns a
sign-off run's values and the sweeps into the datasheet's tables and curves
(`RUN_SPEC` names the run's spec folder, `RUN_NAME` the words for it); it
installs matplotlib into the venv.

`.ci/run` on a clean clone with an empty HOME took 21 min 41 s of wall time
and 109 CPU-minutes (107.6 user, 1.5 system) on 8 cores (2026-12-20, commit
0c89e2d, whose sign-off values are the same as those of bf8eb00 in every row).
The run of bf8eb00 took 24 min 56 s and 135 CPU-minutes on the same machine.
Each bench run takes one thread, and `make signoff` runs the two
configurations side by side. The chain bench takes the most, 7.4
CPU-minutes at tt alone under `signoff sim`. In the model bench the
transistor transient takes 65 to 80 s of CPU at each corner and the model's
own run 2 to 2.5 s. The planted baseband fault reruns the whole conv bench at
every corner.

## Layout of the tree

| Path | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit for each block |
| xschem/ | top-level schematic `frontend` and block symbols |
| rtl/ | test controller and its d_cosim wrapper; rtl/tb/ its testbench, reference model and reset test |
| model/ | Verilog-A model of the front end, and the configuration of its sweeps |
| flow/ | OpenROAD flow configuration and constraints of the test controller |
| layout/ | Magic script that draws the core, and the script for its picture |
| benches/ | ngspice decks and their post scripts; benches/model/ the model bench's block decks |
| frontend_measure/ | measurement package (tone fit, two-port, noise figure, model parameters) and the command benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | datasheet, design notes, the design review, the datasheet's curves and their scripts |
| mk/ | make rules for the xschem netlist, the co-simulation, the layout, the model and its sweeps |
