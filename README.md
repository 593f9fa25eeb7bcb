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

## Results at typical

Every figure below comes from the schematic, with estimated wire loads and
junction areas, in the full sign-off run `signoff run signoff/frontend.toml`
that `.ci/run` made on a clean clone on 2026-12-19 (tt: 1.8 V, 27 C). The
bench that printed it is named.

| Figure | Value | Limit | Bench |
|---|---|---|---|
| Conversion gain, I / Q | 37.12 / 37.01 dB | at least 20 dB | conv |
| Whole circuit with the controller, lower of I and Q | 37.01 dB | at least 20 dB | chain |
| Input S11, worst in 2.400 to 2.4835 GHz | -14.88 dB | at most -8 dB | sparam |
| Rollett K, lowest from 0.1 to 10 GHz | 3.60 | above 1 | sparam |
| Noise figure to the I transconductor's drain current | 6.81 dB | at most 8 dB | noise |
| Receiver DSB noise figure, estimate from .noise | 8.86 dB | at most 10 dB (stretch) | noise |
| Test-LO I minus mission, I channel | -1.61 dB | within 3 dB | conv |
| Test-LO Q minus mission, Q channel | -1.51 dB | within 3 dB | conv |
| Q relative to I at the outputs | 89.67 degrees | 85 to 95 (project row) | conv |
| Supply current, mission window of the transient | 4.67 mA | at most 13 mA | chain |
| ID2, after the supply ramp | 77.8 uA | 64 to 96 uA (project row) | servo |
| Servo phase margin | 72.7 degrees | at least 45 degrees | servo |
| LO mux on-resistance, worst path | 112 ohm | at most 570 ohm (project row) | lo_mux |
| I/Q gain mismatch, sigma of 20 samples | 0.63 dB | at most 0.2 dB (stretch) | iq |

The same run covers the other four corners. Conversion gain, S11, K, the servo
and the LO mux meet their limits at all of them. The noise figure (8.19 dB at
ss_hot), the test-mode deltas at the cold corners and the chain gain at the
cold corners do not yet, and stand in `signoff/pending` with their figures and
reasons, together with the parts not built yet: the Verilog-A model, the
controller's bench and flow and the datasheet. The design
notes (`doc/design_notes.rst`) keep the failures met so far and the departures
from the plan, and `doc/design_review.rst` the review cases and their runs.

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

The main job, the whole circuit with the controller at typical (about 4 CPU
minutes):

    make chain

The tests, which `.ci/run` calls: pytest on the measurement package and the
controller's co-simulation, then `signoff run` on every configuration in
`signoff/`, then the pending list:

    make test

The core layout (`build/layout/core.gds`) comes from `make layout`, which
`make all` includes, and `make layout-png` redraws `doc/core_layout.png`.
The Python packages (numpy, scipy, scikit-rf, pytest) go into `build/venv`.
That `.ci/run` on a clean clone took 6 min 18 s of wall time and 39.5
CPU-minutes on 8 cores (2026-12-19), most of it in the five chain runs of about
4 CPU-minutes each and the 20 mismatch samples of the iq bench.

## Layout of the tree

| Path | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit for each block |
| xschem/ | top-level schematic `frontend` and block symbols |
| rtl/ | test controller and its d_cosim wrapper |
| layout/ | Magic script that draws the core, and the script for its picture |
| benches/ | ngspice decks and their post scripts |
| frontend_measure/ | measurement package (tone fit, two-port, noise figure) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their cases, and the planted faults |
| doc/ | design notes and the design review |
