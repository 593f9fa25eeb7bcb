Design notes
============

These notes keep the design failures met so far, each with its cause and fix,
and the places where the circuit departs from the architecture plan. Figures
name the run that made them. Unless a note says otherwise they come from the
schematic, simulated through ``signoff sim signoff/frontend.toml BENCH``.

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Item
     - Plan
     - Now, and why
   * - Node x
     - M1, MP and the mirror gates only
     - A 12 nH, Q = 10 inductor with a 5 pF DC block (``x_tank``) resonates x,
       outside the core like Ls. Without it the capacitance at x set the
       mirror noise (see the first failure below). The tank follows the
       reference design's L2 at node X (A 60 GHz direct-conversion receiver in
       0.13 um CMOS, LNA section, Fig. 21.6.3). The block is a shunt branch,
       so no capacitor sits in the signal path.
   * - ID1, IB
     - 1.3 to 1.8 mA, IB about ID1 + ID2
     - about 3.5 mA and 3.6 mA at typical. gm1 + gmb1 near 50 mS raises the
       signal current into x against the mirror's noise.
   * - ID2 = ID3
     - 0.2 to 0.3 mA
     - 80 uA target, held by the servo. ID3 is 58 uA at typical, because
       M3's drain sits lower than M2's. Low gm in the mirror gives less noise.
   * - MP
     - degenerated PMOS, 0.55 V on Rp
     - pfet_01v8_lvt, W 320 L 0.35, 0.4 V on Rp (125 ohm). The regular pfet
       needs V_SG near 1.1 V at this current.
   * - Mixer
     - M3, switch pair, loads, IF MIMs
     - adds 100 fF from each switch gate to the common source, for the test
       mode (see below). RL is 9.2 kohm for ID3 near 60 uA.
   * - Servo OTA
     - not detailed
     - PMOS source followers shift x and the replica up by about 0.5 V into an
       NMOS pair with a PMOS mirror load. The output drives vg_lna through
       4 kohm from a 10 pF pole capacitor, so the 2 pF at M1's gate stays the
       only AC ground there.
   * - Wide-swing mirror
     - cascodes on every output
     - the 200 uA sink for MP's replica has no cascode, because vg_p falls to
       0.28 V at ss_cold.

Early noise run at ss_hot
-------------------------

The noise bench was run on the LNA with one mixer at ss_hot before the bias,
the LO mux and the baseband amplifier were designed, with a bench fixture in
place of the bias block. With the plan's sizes (ID1 1.5 mA, ID2 0.25 mA, no x
tank) sweeps of that bench read 9.5 to 10.9 dB. With the x tank, ID1 near
3 mA and ID2 near 80 uA the project's early noise bench read 8.6 dB at ss_hot
(LNA, x tank and the I mixer). The whole front end now reads 8.19 dB at ss_hot
in the full sign-off run; this is the first recorded attempt on that row.

Failures and fixes
------------------

Mirror noise above the budget
   The mirror term, 4 gamma Rs (gm2 + |Y_x|^2 / gm3), came out two to three
   times the plan's figure. The kit's short devices show gamma near 1.5 to
   1.8, the real part of Y_x is nearly twice gm2 (M1's and MP's output
   conductance), and Cx was 230 fF. An exploratory run of the first cut,
   outside the project's benches, read 8.5 dB at typical. The x tank cancels Cx, and a larger ID1 raises the signal current
   into x. NF is 6.81 dB at typical now.

MP noise undegenerated at RF
   With MP at W 480 L 0.5, its gate-source capacitance shunts Rp at 2.44 GHz,
   and MP's channel noise read 0.85 of the source's. L 0.35 at W 320 brings
   the capacitance down by half.

IB low at ss_cold
   MP's replica needed V_SG near 1.06 V at ss_cold, vg_p fell to 0.16 V and the
   cascoded NMOS sink left saturation, so IB fell to 2.3 to 2.4 mA at the ss
   corners. The drop on Rp went
   from 0.53 to 0.4 V (four units in parallel, four in series in the replica),
   MP was widened, and this one sink lost its cascode. IB is now 3.1 mA at
   ss_cold and 3.6 mA at typical.

Servo out of range at ff_hot
   The first OTA had a PMOS input pair fed with x near 0.5 V. At ff_hot its tail
   node sat at 0.85 V, below the vg_lna the loop needed, and ID2 went to 289 uA.
   Source followers now shift both inputs up into an NMOS pair.

Servo offset
   With L of 1 and 2 um in the OTA, its systematic offset was 8 mV, which is
   25 % of ID2 with M2 in weak inversion. Longer channels (2 um pair, 4 um
   load) bring ID2 to 78 uA at typical against the 80 uA target.

Test mode with no conversion
   In test-LO I one switch gate carries the 0.6 V tone and the other sits at the
   LO common mode, so the common source must follow half the tone. ID3 slews
   it at 1 to 2 V/ns against 8 V/ns of tone, the node stays near the tone's
   peak, and the clamped switch never conducts: the test-mode gain was 46 to
   51 dB below mission. Raising ID2 to 0.4 mA brought it to -3.8 dB but put NF
   at 8.85 dB at typical. The fix is a 100 fF MIM from each switch gate to the
   common source, which drives the node with the gates' common mode. That is
   flat in mission mode, so only the RF current shunted by the caps is lost
   (mission gain 44.5 to 37.1 dB at typical). The test-mode delta is -1.6 dB at
   typical and -4.2 dB at ss_cold, which stays pending.

Receiver estimate with a static LO
   The DSB estimate first took the IF transimpedance with one switch held on.
   That put all of ID3 into one load, the baseband pair saturated and the
   estimate read 117 dB. The bench now drives a differential test current into
   the mixer outputs with both switches at the LO common mode.

Source resistor temperature
   ngspice 45 puts a resistor given ``temp=16.85`` at 317 K for noise. The
   bench reads the circuit temperature from the source itself and sets
   ``dtemp`` to 16.85 C minus it, and the measurement checks the source's noise
   temperature against 290 K.

Time step
---------

The step was checked once at typical with the iq bench (20 mismatch samples):
35 and 70 points per RF cycle gave gains within 0.016 dB of each other in every
sample, against the 0.05 dB allowed. The benches use 35 points (11.7 ps).
