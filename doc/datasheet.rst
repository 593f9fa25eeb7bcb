goalband_frontend datasheet
===========================

goalband_frontend is a 2.44 GHz direct-conversion receive front end for SKY130
(sky130A, 1.8 V devices). The 50 ohm antenna pin is DC-coupled to a
common-gate LNA, and the LNA's signal current reaches the I and Q mixers
through a 1:1 current mirror, so the RF path holds no coupling capacitor. Two
single-balanced mixers with res_high_po loads drive resistively loaded,
source-degenerated baseband pairs. A transmission-gate LO mux lets a
production tester drive the LO single-ended, and a serial test controller
sets the mode, the analog monitor and power-down.

Every figure below names the run that made it and says whether it comes from
the extracted core, the schematic or the Verilog-A model. "Extracted core"
means the LNA, both mixers and their switches as Magic extracts them from the
drawn layout (capacitance only), with the bias block, the baseband amplifiers
and the LO mux from their SPICE netlists.

Block diagram
-------------

::

   rf_in ── pad ──┬── Ls (Q 10) ── vss        vdd ── Rp ── MP ──┐
                  └── M1 source, gate vg_lna                     │
                      M1 drain ─────────────────────────────────x──┬── switch replica ── M2 diode
                                            x_tank (9 nH)  ── x ───┼── M3I ── I switches ── RL ── bb_amp ── out_ip/out_in
                                                                   └── M3Q ── Q switches ── RL ── bb_amp ── out_qp/out_qn
   lo_ip lo_in lo_qp lo_qn ── lo_mux ── switch gates, LO common mode vcm_lo
   ibias ── bias: reference mirror, MP mirror (vg_p), ID2 servo (vg_lna), vtail, monitor mux ── mon
   clk rst_n sen sdi ── test_ctrl ── mission test_i test_q mon_x mon_g mon_t pd

Ls and the x tank are lumped inductors with a Q of 10 outside the drawn core.
The pad is modelled as 300 fF at rf_in.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Pin
     - Direction
     - Function
   * - rf_in
     - in
     - Antenna, 50 ohm, DC at 0 V through Ls
   * - lo_ip, lo_in, lo_qp, lo_qn
     - in
     - Quadrature LO at 2.44 GHz, 1.0 V common mode, 0.4 V peak per side. In
       test mode one 0.6 V peak tone on lo_ip, the other pins held at 1.0 V
       through 50 ohm
   * - ibias
     - in
     - 100 uA into the pin
   * - clk
     - in
     - 100 MHz test clock
   * - rst_n
     - in
     - Asynchronous reset, active low
   * - sen, sdi
     - in
     - Serial test word, frame and data, sampled on the rising clock edge
   * - out_ip, out_in, out_qp, out_qn
     - out
     - Baseband I and Q, each pair rated into 10 kohm and 1 pF between its pins
   * - mon
     - out
     - Analog monitor, high impedance when unselected
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Test word
---------

The tester shifts 8 bits into sdi, MSB first, while sen is high, launching
each bit on the falling clock edge. The word is taken on the first rising edge
after sen falls, and the new setting appears at the controller's outputs on
that edge. A word is applied only if exactly 8 bits arrived, the key is 101
and the mode is legal. Any other word leaves the last good setting in place.
Reset gives mission mode, monitor off and power on.

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Values
   * - 7:5
     - key
     - 101
   * - 4
     - pd
     - 1 powers every branch down and grounds the switch gates
   * - 3:2
     - monitor
     - 00 off, 01 node x through 20 kohm, 10 vg_lna, 11 vtail
   * - 1:0
     - mode
     - 00 mission, 01 test-LO I, 10 test-LO Q, 11 illegal

.. list-table:: Words used in production test
   :header-rows: 1

   * - Word
     - Setting
   * - 0xA0 (1010 0000)
     - mission, monitor off
   * - 0xA1 (1010 0001)
     - test-LO I
   * - 0xA2 (1010 0010)
     - test-LO Q
   * - 0xA4, 0xA8, 0xAC
     - mission with node x, vg_lna or vtail on mon
   * - 0xB0 (1011 0000)
     - power-down

The controller is synthesised and routed on sky130_fd_sc_hd by the stock
OpenROAD flow at 100 MHz. At its slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) corners with a 5 % derate it keeps 1.05 ns of setup slack and 0.25 ns
of hold slack, with no routing violation (ctrl_flow in the table below).

Electrical characteristics
--------------------------

Minimum, typical (tt) and maximum over the five sign-off corners: tt (1.8 V,
27 C), ss_hot (1.62 V, 105 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V,
105 C) and ff_cold (1.98 V, -40 C), with high resistor and capacitor corners
on ss and low on ff. Rows that carry mismatch give the range over 20
fixed-seed samples at tt. The values come from the clean-clone CI run of
commit 1972e37 on 2026-12-20 (``.ci/run``, which calls ``signoff run`` on each
configuration), called "the CI run" below. The S11 and Rollett K rows hold
with vss tied directly to the ground of the 50 ohm source. With inductance in
the IP's ground, even a small fraction of a bond wire's, K falls below 1, and
with 1 nH S11 is -6.8 dB at ff_cold (design review, case 21).

.. include:: electrical.rst

Two rows are not met. On fast devices at 105 C with a 1.62 V supply, a
crossing outside the five corners, 118 uA flows into lo_ip through the LO
mux's disabled paths when the bench holds that pin at 1.6 V, against 10 uA.
Each disabled lvt pfet then has its gate only 20 mV above its source and
conducts below threshold. In operation at 1.62 V only the test tone's peak
reaches 1.6 V. The untrimmed I/Q gain mismatch, a stretch row, has a sigma of
0.37 dB against 0.2 dB. The design notes give the causes.

Power-down
----------

With pd set (word 0xB0) every branch is off: the bias mirrors and the servo,
the baseband tails, the switch replicas and M2, whose gate line the LO mux
pulls to vss, and the LO mux's well divider. The switch gates are grounded.
The LO pins may stay at their 1.0 V common mode, and the bias current may
keep flowing into ibias, which returns it to vss.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - Worst corner
   * - Current from vdd into the analog blocks, leaving out the test
       controller, its output buffers and its logic
     - 1.6 nA
     - 0.44 uA (ff_hot)
   * - Current into the four LO pins together, at 1.0 V
     - 0.3 nA
     - 66 nA (ff_hot)

Both come from the power_down runs of the CI run (a 400 ns transient from the
power-down operating point, extracted core), which simulate the analog blocks
alone. After pd is cleared, ID2 is back within its row 23 us later at every
corner (servo runs of the CI run).

Curves
------

.. figure:: s11.png

   Input S11 from 1.5 to 3.5 GHz at the five corners, extracted core, band
   shaded (sparam runs of the CI run).

.. figure:: noise_figure.png

   Noise figure from the antenna to the I transconductor's drain current
   across the band, from .noise, extracted core (noise runs of the CI run). The
   noise of the switching mixer is not part of this figure. ngspice has no
   periodic noise analysis, so the receiver's DSB figure in the table is an
   estimate from .noise.

.. figure:: compression.png

   Conversion gain against available input power at 2.45 GHz, from the
   Verilog-A model at each corner with its parameters from that corner's block
   decks (``make p1db`` on the tree of commit 782f217, 2026-12-20). Dots mark
   the model's input P1dB. The cross is the transistors' gain at the model's
   tt P1dB level after 130 ns, before their compression had settled,
   extracted core.

.. figure:: blockers.png

   Change in the gain of a -60 dBm wanted tone at 2.45 GHz against the level
   of one blocker, for blockers from a 30 MHz one (-2.41 GHz from the LO) to a
   6 GHz one (+3.56 GHz), from the model at tt (``make blockers`` on the same
   tree). The full sweep holds 18 offsets at every corner.

.. figure:: core_layout.png

   The drawn core, 174.9 by 70.0 um: the LNA on the axis, the two mixers
   mirrored about it, each switch pair common-centroid.

Compression and blockers
------------------------

The input P1dB from the model is -21.6 dBm at tt, -21.9 dBm at ss_hot, -24.4
dBm at ss_cold, -17.9 dBm at ff_hot and -23.5 dBm at ff_cold (``make p1db`` on
the tree of commit 782f217, 2026-12-20). The transistor runs at these levels,
the cross in the compression figure among them, were receiver transients of
130 ns (extracted core) whose compression had not settled. Once settled the
transistors compress near -25 dBm (design review, case 22) and have collapsed
at the model's P1dB, so the model's P1dB at tt is optimistic by some 3 dB. Its
blocker curves below should be read with that in mind.

With a -60 dBm wanted tone, the model loses 1 dB of gain to an in-band blocker
of -25 to -20 dBm within 105 MHz of the LO at every corner but ff_hot, where
it loses none up to -20 dBm (``make blockers`` on the same tree). Beyond 205
MHz it loses no 1 dB up to -20 dBm, except for a blocker at 30 MHz at ss_cold
and ss_hot (-24.2 and -21.3 dBm). Before it loses gain, the model gains up to
7 dB, which the transistors do not: at tt with a -25 dBm blocker 105 MHz below
the LO, the model's gain rises by 4.2 dB and the transistors' by 0.6 dB (one
230 ns transient, extracted core). The model's switch law overstates how much
the mixer gains from the rectified current, so its blocker curves are a guide
to where desensitisation sets in, not to its size.

Tester procedure
----------------

1. Apply vdd (1.8 V) with rst_n low and clk running at 100 MHz. Drive
   100 uA into ibias, hold the four LO pins at 1.0 V through 50 ohm, and
   terminate rf_in in 50 ohm.
2. Release rst_n on a falling clock edge. The part is now in mission mode.
   Wait 40 us for the ID2 servo. The servo bench reads ID2 within its row
   36 us after the end of a 2 us supply ramp, and 23 us after pd is
   released; shorter waits have not been simulated.
3. Shift 0xA1 for test-LO I. Apply a 2.44 GHz tone of 0.6 V peak on 1.0 V to
   lo_ip from 50 ohm, keep lo_in, lo_qp and lo_qn at 1.0 V through 50 ohm, and
   apply a 2.45 GHz tone of -50 dBm available power (2 mV peak EMF from
   50 ohm) at rf_in. Wait 1 us, then measure the 10 MHz differential amplitude
   between out_ip and out_in over at least one IF cycle. The conversion gain
   is that amplitude over the RF amplitude at the rf_in pin, which the load
   board's calibration gives (about 0.42 of the EMF at tt).
4. Shift 0xA2 for test-LO Q and measure out_qp against out_qn the same way.
   The chain bench checks that in test-LO I the Q output falls by at least
   20 dB; the same check of the I output in test-LO Q has not been run.
5. Optionally, shift 0xA4, 0xA8 and 0xAC and read node x (through 20 kohm),
   vg_lna and vtail on mon with a high-impedance meter, then 0xB0 and measure
   the supply current in power-down, which must stay below 10 uA. The
   reading includes the test controller, whose power-down current with the
   clock running has not been simulated. After a later word that clears pd,
   wait another 25 us before measuring gain.
6. A part passes when both test-mode gains lie in the gain window below.

The window is taken at the tester's own conditions, 27 C and 1.8 V, by ``make
tester-window``: conv at the tt, ss and ff process corners (with high
resistors and capacitors on ss and low on ff), where the test-mode gain of
each channel is its mission-mode gain plus its test-mode delta, and iq over
the 20 mismatch samples at tt, whose spread widens the window on both sides.
That widening assumes that mismatch moves test mode as it moves mission mode.
The supply and temperature corners of the electrical table are left out,
because a tester never applies them. Both runs simulate the extracted core.

.. include:: gain_window.rst
