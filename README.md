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

The extracted column is the clean-clone CI run of commit 1972e37
(2026-12-20): `signoff run signoff/frontend.toml` with the core extracted by
Magic from its drawn layout and the other blocks (bias, baseband amplifiers,
LO mux) from their SPICE netlists. The schematic column is `make
schematic-run` on commit 09757e0, whose circuits and benches are those of
1972e37, the same run with the core simulated from its SPICE files. Each figure is the worst of the five corners (tt 1.8 V 27 C,
ss 1.62 V and ff 1.98 V at -40 and 105 C), which is named, or of the 20
mismatch samples at typical.

| Row | Limit | Schematic | Extracted core | Bench |
|---|---|---|---|---|
| Conversion gain, lower of I and Q | at least 20 dB | 26.91 dB (ss_hot) | 26.14 dB (ss_hot) | conv |
| Whole circuit with the controller, lower of I and Q | at least 20 dB | 26.94 dB (ss_hot) | 26.16 dB (ss_hot) | chain |
| Input S11, worst in 2.400 to 2.4835 GHz | at most -8 dB | -11.27 dB (ff_cold) | -12.22 dB (ff_cold) | sparam |
| Rollett K, lowest from 0.1 to 10 GHz | at least 1 | 3.72 (ff_cold) | 1.73 (ff_hot) | sparam |
| Noise figure to the I transconductor's drain current | at most 8 dB | 7.68 dB (ss_hot) | 7.42 dB (ss_hot) | noise |
| Test-LO minus mission gain, I / Q | within 3 dB | -1.01 / -1.00 dB (ss_cold) | -0.68 / -0.66 dB (ss_cold) | conv |
| Supply current, mission window (tt only) | at most 13 mA | 3.91 mA | 3.91 mA | chain |
| Gain under mismatch, lowest of 20 samples | at least 20 dB | 29.07 dB | 29.11 dB | iq |
| Model minus transistors, conversion gain | within 1 dB | -0.999 dB (ss_hot) | -0.17 to +0.61 dB (ss_cold) | model |
| Model's own conversion gain, lower of I and Q | at least 20 dB (project row) | 25.93 dB (ss_hot) | 25.98 dB (ss_hot) | model |
| Controller testbench failures | none | 0 | 0 of 7022 checks | ctrl_sim |
| Controller outputs unknown after reset | none | 0 | 0 | ctrl_sim |
| Controller setup slack, slow and fast corners, 5 % derate | at least 0 ns | | 1.052 ns | ctrl_flow |
| Controller hold slack, slow and fast corners, 5 % derate | at least 0 ns | | 0.253 ns | ctrl_flow |
| Controller detailed-route violations | none | | 0 | ctrl_flow |
| Servo phase margin | at least 45 degrees | 56.4 degrees (ff_cold) | 57.0 degrees (ff_cold) | servo |
| ID2 after the supply ramp | 64 to 96 uA (project row) | 76.4 uA (ff_hot) | 77.0 uA (ff_hot) | servo |
| ID2 after power-down | 64 to 96 uA (project row) | 76.4 uA (ff_hot) | 77.0 uA (ff_hot) | servo |
| ID2 under mismatch, 20 samples | 64 to 96 uA (project row) | 70.4 to 86.7 uA | 74.1 to 88.6 uA | servo |
| Mirror RF ratio, M3I over M2 at 2.44 GHz | 0.9 to 1.1 (project row) | 1.059 (ff_cold) | 1.057 (ff_cold) | mirror |
| Q relative to I at the outputs | 85 to 95 degrees (project row) | 90.23 (ss_cold) | 90.13 (ss_cold) | conv |
| Supply current in power-down, analog blocks without the test controller | at most 10 uA (project row) | 0.44 uA (ff_hot) | 0.44 uA (ff_hot) | power_down |
| Smallest V_DS - V_DSAT of the devices meant to be saturated | at least 50 mV (project row) | 64 mV (ff_hot) | 63 mV (ff_hot) | operating_point |
| LO mux on-resistance, worst path | at most 570 ohm (project row) | 379 ohm (ss_cold) | 379 ohm (ss_cold) | lo_mux |
| LO mux disabled-path current | at most 10 uA (project row) | 6.0 uA (ss_hot) | 6.0 uA (ss_hot) | lo_mux |
| LO mux disabled-path current, ff_hot at 1.62 V | at most 10 uA (project row) | 118 uA, not met | 118 uA, not met | lo_mux |
| LO mux switch gates in power-down, highest | at most 50 mV (project row) | 0.4 mV (ss_hot); 17 mV at ff_hot and 1.62 V | same | lo_mux |
| LO mux device voltage, largest | at most 2.0 V (project row) | 1.990 V (ff_hot); 1.692 V at ff_hot and 1.62 V | same | lo_mux |
| LO mux junction forward bias, largest | at most 0.2 V (project row) | 0.115 V (ss_cold) | 0.115 V (ss_cold) | lo_mux |
| Receiver DSB noise figure, estimate from .noise (tt) | at most 10 dB (stretch) | 7.78 dB | 7.30 dB | noise |
| I/Q gain mismatch, sigma of 20 samples | at most 0.2 dB (stretch) | 0.40 dB | 0.37 dB | iq |

The lo_mux bench simulates the LO mux and its mixer load from their SPICE
files in both runs, so its figures are the same. Every binding row of the specification is met at
every corner. One project row is not met: on fast devices at 105 C with a
1.62 V supply the LO mux's disabled lvt pfets conduct 118 uA below threshold
when the bench holds a pin at 1.6 V, 20 mV under their gates. The row
`lo_mux_modes_low_supply` stands in `signoff/pending`, and the design notes
give the three attempts on it. The I/Q gain mismatch, a stretch row, is
missed.

In power-down the analog blocks draw 0.44 uA from vdd at worst (ff_hot) and
1.6 nA at tt, and the LO pins at their 1.0 V common mode draw 66 nA together
at ff_hot (power_down runs of the CI run). The supply figure leaves out the
test controller, its output buffers and its logic. IB, the current that MP
feeds into node x, runs from 2.36 mA (ss_cold) to 2.93 mA (ff_hot), from the
operating_point runs of the same run.

The Verilog-A model (`model/frontend.va`) takes its parameters from block
decks at each corner and runs the same mission-mode stimulus as the
transistors. From `make p1db` on the tree of commit 782f217, before the bias
and LO mux repairs, its input P1dB is -21.6 dBm at tt (-17.9 to -24.4 dBm
over the corners). The transistor runs it was set beside were receiver
transients of 130 ns (tt, extracted core) whose compression had not settled.
Once settled the transistors compress near -25 dBm (design review, case 22)
and have collapsed at the model's P1dB, so the model's P1dB at tt is
optimistic by some 3 dB, and its blocker curves should be read with that in
mind.
`doc/datasheet.rst` has the sweeps, the electrical table and the tester
procedure with its gain window, 27.0 to 32.0 dB, from `make tester-window` on
the tree of commit 09757e0 (conv at the three process corners at 27 C and
1.8 V, iq over the mismatch samples at tt, extracted core).

The drawn core is signed off on its own by `signoff run signoff/core.toml`
in the same CI run: zero DRC errors in the kit's KLayout deck and in Magic, an
LVS match, S11 of -12.22 dB at worst (ff_cold) with the pad, Ls, the x tank and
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

The main job, the whole circuit with the controller at typical (about 5 CPU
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
figures (or its failure) under `build/sweeps/`. `make tester-window` rewrites
the datasheet's gain window (`doc/gain_window.rst`) from conv at the three
process corners at 27 C and 1.8 V and iq over the mismatch samples at tt,
and keeps both runs under `build/tester/`. `make datasheet` turns a
sign-off run's values and the sweeps into the datasheet's tables and curves
(`RUN_SPEC` names the run's spec folder, `RUN_NAME` the words for it); it
installs matplotlib into the venv.

`.ci/run` on a clean clone with an empty HOME, beside a copy of the shared
folder, took 13 min 19 s of wall time and 73.5 CPU-minutes (72.0 user, 1.5
system) on 8 cores (2026-12-20, commit 1972e37). The sign-off runs take most
of it. Each bench run takes one thread, and `make signoff` runs the two
configurations side by side. The chain bench takes the most, 4.7 CPU-minutes
at tt alone under `signoff sim` (tree of 1972e37). In the model bench of the
CI run the transistor transient took 36 to 43 s of CPU at each corner and the
model's own run 1.1 to 1.5 s. The planted baseband-tail fault is aimed at the
model's row only, because on conv it reran the whole bench at every corner
(about 27 CPU-minutes). `make tester-window` took 5 min 10 s of wall time and
17.7 CPU-minutes.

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
