Design notes
============

These notes keep the design failures met so far, each with its cause and fix,
the attempts made on rows that were missed, and the places where the circuit
departs from the architecture plan. Every figure names the run that made it
and says whether it comes from the schematic or from the extracted core.
"Schematic" means a run with the core simulated from its SPICE files: ``signoff
sim signoff/frontend.toml BENCH`` before the core was drawn (with estimated wire
loads), and ``make schematic-run`` after it (without them). "Extracted" means
``signoff sim`` or the full ``signoff run`` with the core extracted by Magic
from ``build/layout/core.gds``. The other blocks come from their SPICE files in
both. Figures from the Verilog-A model say so.

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 25 53

   * - Item
     - Plan
     - Now, and why
   * - Node x
     - M1, MP and the mirror gates only
     - A 9 nH, Q = 10 inductor with a 5 pF DC block (``x_tank``) resonates x,
       outside the core like Ls. Without it the capacitance at x set the
       mirror noise (see the first failure below). The tank follows the
       reference design's L2 at node X (A 60 GHz direct-conversion receiver in
       0.13 um CMOS, LNA section, Fig. 21.6.3). The block is a shunt branch,
       so no capacitor sits in the signal path. It was 12 nH for the schematic
       and came down to 9 nH for the extracted core's 470 fF at x.
   * - ID1, IB
     - 1.3 to 1.8 mA, IB about ID1 + ID2
     - IB near 2.65 mA at typical. gm1 + gmb1 near 43 mS raises the signal
       current into x against the mirror's noise.
   * - MP
     - degenerated PMOS, 0.55 V on Rp
     - pfet_01v8_lvt, 40 fingers of 5 um at L 0.35, 0.44 V on Rp (167 ohm).
       The regular pfet needs V_SG near 1.1 V at this current.
   * - ID2 = ID3
     - 0.2 to 0.3 mA
     - 80 uA target, held by the servo, with ID3/ID2 at 1.01 to 1.03. Low gm
       in the mirror gives less noise.
   * - Mirror
     - M2 diode, M3I and M3Q copies
     - L 0.35 for M2 and M3, and a replica of a switch pair (gate on the LO
       common mode) above M2, so M2's drain sits where the switches hold M3's
       (finding 14 below).
   * - Baseband amplifier
     - resistively loaded NMOS pair
     - source degeneration (about 1 kohm between two tail sinks) and 3 kohm
       loads, against the test-mode IF offset (finding 11 below).
   * - Mixer
     - M3, switch pair, loads, IF MIMs
     - adds 150 fF from each switch gate to the common source, for the test
       mode (findings 11 and 12 below). RL is 9.2 kohm.
   * - LO common mode
     - clamp level for the test mode
     - The LO mux's filtered common mode (vcm_lo) also biases the switch
       replica above M2 and its copy in the servo, in every mode.
   * - Servo OTA
     - not detailed
     - PMOS source followers shift x and the replica up by about 0.5 V into an
       NMOS pair with a PMOS mirror load. The output drives vg_lna through
       4 kohm from a 10 pF pole capacitor, so the 6 pF at M1's gate stays the
       only AC ground there.
   * - Wide-swing mirror
     - cascodes on every output
     - the sink for MP's replica has no cascode, because vg_p falls to 0.24 V
       at ss_cold.
   * - Damper at x
     - none
     - 400 ohm and 50 fF of MIM from x to vss, against the drawn devices'
       drain-to-source coupling (see the drawn core below).

Noise figure at ss_hot
----------------------

The noise figure row (at most 8 dB, antenna to the I transconductor's drain
current) was missed at ss_hot by the first whole circuit. Each attempt was
run with the noise bench at all five corners, and S11 with the sparam bench.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Attempt
     - Change
     - NF at ss_hot
     - S11, worst corner
   * - 0
     - first whole circuit, sign-off run of 2026-12-19 (schematic)
     - 8.19 dB
     - met
   * - 1
     - M1's gate bypass from 2 to 10 pF, so less of the source swing reaches
       the gate (schematic)
     - 7.77 dB
     - -9.5 dB (ff_cold)
   * - 2
     - MP at 40 fingers of 5 um (drain conductance and capacitance at x
       down), IB 2.4 mA, M2 and M3 at L 0.35, gate bypass 6 pF (schematic)
     - 7.53 dB
     - -10.9 dB (ff_cold)
   * - 3
     - replica of a switch pair above M2 (finding 14), so ID3 matches ID2 and
       M3 carries its share of the signal (schematic)
     - 7.1 to 7.2 dB
     - met
   * - 4
     - extracted core with the damper at x, clean-clone CI run of 2026-12-20
     - 7.46 dB
     - -12.1 dB (ff_cold)
   * - 5
     - the same tree simulated from the core's schematic, ``make
       schematic-run`` of 2026-12-20, x tank tuned for the drawn core
     - 7.73 dB
     - -11.2 dB (ff_cold)

The row is met from attempt 3 on. The damper costs about 0.5 dB at ss_hot on
the extracted core, which the 0.5 dB of room left by attempt 3 was kept for.

Test mode at the cold corners (finding 11)
------------------------------------------

The first whole circuit lost 4.0 to 4.2 dB in test mode at ss_cold and
ff_cold. conv and chain now print the differential output offset and its drift
in every record, and the loss was split at ss_cold on the schematic of that
time: of -3.72 dB at the outputs, -0.35 dB was already at the mixer outputs
(the common source lagging half the tone), and -3.36 dB came from the baseband
pair, steered off centre by the IF offset and compressing the tone.

The offset is the cause to remove. In test mode one switch gate carries the
0.6 V tone and the other sits at the LO common mode, and the common source
follows the driven gate only as far as the gate-to-source MIMs pull it. With
too little coupling the driven switch carries most of ID3 on average; with too
much the clamped one does. Without the MIMs the IF offset exceeded 0.5 V and
saturated the baseband pair, though the IF conversion itself was within 1 dB
of mission. The MIMs are sized so that the two switches conduct equally on
average against cs's own capacitance, which in the drawn core is 38 fF:

- 100 fF left up to 200 mV of test-mode IF offset on the extracted core.
- 150 fF keeps it within 60 mV at every corner there (extracted, ``signoff
  sim`` of conv at each corner, 2026-12-20). In the first clean-clone CI run
  of 2026-12-20 (extracted, before the degeneration below) the test-mode
  deltas were -0.22 to -1.25 dB, and the offset at the outputs -148 to
  +168 mV in test mode, against -80 to -325 mV in the first whole circuit.
- The schematic alone, with less capacitance on cs, comes out overbalanced at
  150 fF: at ss_cold it read a test-mode delta of -5.8 dB with the
  undegenerated baseband pair (``make schematic-run``, 2026-12-20).

The second cause was drift in the LO common mode. The filter that makes vcm_lo
had a 44 kohm resistor (1.8 MHz), and the small DC part of the clamp current
moved vcm_lo by 7 mV over some 300 ns after a mode change, which moved the
offset with it. At 11 kohm (7 MHz) the records settle within their first
30 ns and the tone ripple on vcm_lo stays near 2 mV.

The balance depends on cs's capacitance, so the schematic and the drawn core
cannot both sit at its centre. The baseband pair therefore got source
degeneration as well: two tail sinks of 160 uA with about 1 kohm between the
sources (gm Rs / 2 near 1), which doubles its linear range, and 3 kohm loads,
which win back part of the gain. With ``signoff sim`` of conv at ss_cold on
2026-12-20 the test-mode delta went from -5.8 to -1.2 dB on the schematic and
from -1.2 to -0.7 dB on the extracted core. In the clean-clone CI run that
followed (extracted, 2026-12-20) the test-mode deltas are -0.20 to -0.74 dB at
the five corners, the test-mode offset at the outputs is -87 to +93 mV, and
mission mode holds -22 to -31 mV. The lowest mission gain fell from 30.2 to
26.0 dB (ss_hot), which leaves 6 dB above the 20 dB row.

The common-source lag that is left sets the remaining deltas. It was not
reduced further, because a larger ID3 costs noise (raising ID2 to 0.4 mA
brought the old test loss to -3.8 dB but NF to 8.85 dB at typical).

Settling of the test records (finding 12)
-----------------------------------------

The tone fit now takes a constant and a slope besides the tone, and its test
has a tone over a ramp, which the fit without a slope reads wrongly. Each
test-mode record of conv starts from its own operating point and runs 230 ns,
of which the last 130 ns are kept and the last IF cycle is fitted, so 130 ns of
settling come before the fitted cycle. The chain bench fits two IF cycles
ending at 400 ns, before the word is shifted in, and two ending at 800 ns,
305 ns after the register update. The chain ran to 1000 ns until the model
and the controller's flow joined CI. Refitting the records of that clean-clone
run (commit 782f217) over the two cycles ending at 800 ns moved the test-LO I
gain by at most 0.08 dB at any corner, and the shorter run saves a fifth of
the chain's CPU time.

LO mux device stress (finding 13)
---------------------------------

With weak gate drivers the enabled transmission gates' gates followed the
channel past the rails, and at ff_cold the off drivers held about 2.3 V with
forward-biased drain junctions. The lo_mux bench now runs the LO in mission and
both test modes at every corner and prints the largest voltage between any two
terminals of any device and the largest junction forward bias.

A resistor feed alone was not enough. The pfet's gate and n-well are now fed
through poly resistors, so both follow the channel at the LO, and the well
sits on deep n-well. The nfet's gate is held at its rail by a 1 pF MIM instead,
because its body is the substrate and a following gate would put the LO's
swing above vdd across its oxide. The drivers are strong, because minimum
drivers let the resistor feed move their outputs 25 mV past the rails. Two
traps came up on the way. ngspice found a false operating point with the
p-well diode of the deep n-well forward-biased, until the well bias was given
its own divider. A regular nfet at L 0.15 sends ngspice into gmin stepping at
every DC point at ff_cold, so the pull-downs are drawn at L 0.18.

In the clean-clone CI run of 2026-12-20 (lo_mux and its mixer load from their
schematics) the largest device voltage is 1.990 V at ff_hot against 2.0 V,
and the largest junction forward bias 0.117 V at ss_cold against 0.2 V. The
well divider draws 14 to 16 uA in mission and test modes, and opens in
power-down (see below).

LO mux at low supply (finding 16)
---------------------------------

Run once at crossed corners, the LO mux leaked 117 uA into lo_ip through its
disabled paths on ff at 105 C with a 1.62 V supply, where the bench holds a
pin at 1.6 V against the others at 0.4 V. The review took the pfet wells at
0.8 vdd (1.3 V) for the cause. They are not. With a pin at 1.6 V and its gate
at vdd, each disabled lvt pfet has only 20 mV of gate drive the wrong way and
conducts about 10 uA below threshold, and five paths end on lo_ip (the test-Q
path, the lo_qp dummy and three clamps). The junctions carry about 10 pA. The
row ``lo_mux_modes_low_supply`` stays missed at 118 uA. Three attempts, each
on copies of the LO mux at ff_hot and 1.62 V with the wells driven from ideal
sources:

1. Every well at 1.58 V and at 1.62 V: 56 and 50 uA. A well at 1.6 V also
   raised the worst on-resistance at ss_cold from 378 to 491 ohm and the LO
   loss from 0.65 to 0.75 dB.
2. The enabled paths' wells near 1.0 V and the disabled paths' wells at vdd:
   50 uA, with the on-resistance at ss_cold improved to 301 to 325 ohm.
3. The same wells with the pfets at L 0.5 (W 112 to 136): 7.6 to 9.5 uA, and
   6.7 uA at the best point (W 120, the nfet at W 10, regular-Vt dummies).
   The LO loss at ss_cold grew to 0.79 to 1.0 dB and the pin load to 175 to
   197 fF (161 to 169 fF today). The enabled wells' junctions were then
   forward-biased by 0.213 V against the 0.2 V row, and the disabled wells
   need a level between about 1.58 V (at a 1.62 V supply; 1.53 V gave
   10.2 uA) and 1.72 V (at 1.98 V; 1.78 V put 2.04 V on the device-voltage
   row). A current from vtail into a poly resistor moves -15 to +14 % over the
   corners before its temperature coefficient, so it cannot hold that window.
   At L 0.7 (W 216) the leak fell to 3.9 to 5.3 uA, with 1.1 to 1.5 dB of loss.

A regular-Vt pfet leaks 13 times less but has about 4.6 kohm at 1.0 V at
ss_cold. What is left is a gate level above vdd for the disabled pfets, or
longer pfets with a well reference that holds 1.58 to 1.72 V. The static
sweep is harsher than operation at 1.62 V, where only the test tone's peak
reaches 1.6 V and the mission LO stays below 1.4 V, but the row is kept as
it stands.

Power-down current (findings 17 and 26)
---------------------------------------

The power_down bench asserts pd from the operating point with the LO pins
held at 1.0 V and averages the supply current over the last 200 ns of a
400 ns record, refusing a record whose two halves differ by more than 1 nA.
As first built the IP drew 79.9 uA at ff_hot and 14.5 uA at tt. MP's lvt
channel leaked through the switch replica into M2, the LO mux's well divider
drew 16 uA, and once the replicas were off the servo OTA's pair conducted from
both its loads into vc (43 uA at tt), because its followers turned off and
their sources floated up.

In power-down the LO mux now opens the vcm_lo filter from lo_ip with a series
switch and pulls vcm_lo (vsw) to vss, so both switch replicas and M2 turn
off, x rises to vdd and MP loses its drain voltage. Grounding vcm_lo through
the filter resistor alone would draw 91 uA from lo_ip. The series switch is
48 um of lvt pfet with an nfet beside it, because a 16 um switch rectified
the filter's LO current and raised the test-mode clamp level by 2 mV at
ss_cold. Its gate has its own driver, because driven from the pd pin the LO
ripple took pd 16 mV below vss. The filter resistor went from 11.4 to
10.4 kohm to keep the corner. The well divider opens at its bottom, and the
wells rise to vdd, above the LO pins. The pfets of the LO mux's drivers and
logic are drawn at L 0.18, because at L 0.15 they leaked 10.7 uA at ff_hot.
In the bias block the OTA pair's gates and the new quarter-density gate are
held at vss. In the clean-clone CI run of commit 1972e37 (extracted core) the
IP draws 0.44 uA at ff_hot and under 0.03 uA at the other corners, and the LO
pins together draw 66 nA at ff_hot. The servo bench now takes vsw from the LO
mux, so its restart after pd sees vsw come back through the filter and the
replicas' divider. ID2 recovers to 77.0 to 79.0 uA at the five corners.

Mirror ratio (finding 14)
-------------------------

In weak inversion at L 0.15 the lvt devices have strong drain-induced barrier
lowering, and M3's drain (the common source near 0.4 V) sat 0.3 V below M2's
(x near 0.58 V). That cost 13 % of ID3. Lengthening M2 and M3 to L 0.35 alone
left ID3/ID2 at 0.87 to 0.90 at ss_cold. A replica of a switch pair, its gate
on the LO common mode, now sits between x and M2's drain, so M2 sees the same
V_DS as M3 at every corner. In the clean-clone CI run of 2026-12-20
(extracted) the mirror bench reads an RF ratio ``|i_d(M3I)/i_d(M2)|`` of 1.020 to
1.035 and ID3/ID2 of 1.012 to 1.030 at the five corners. The same change
brought NF at ss_hot from 7.53 to about 7.1 dB on the schematic (attempt 3
above).

The replicas' gate now sits at 0.95 of the LO common mode for headroom (see
Bias headroom below), so M2's drain is about 50 mV lower than M3's, and the
clean-clone CI run of commit 1972e37 (extracted) reads an RF ratio of 1.041
to 1.057.

The drawn core: coupling and Rollett K
--------------------------------------

The first extraction of the core put Rollett K at 0.52 between 7 and 10 GHz,
where x is almost lossless. The cause was drain-to-source coupling inside the
wide devices: 47 fF from rf to x across M1's strips (about 1.5 fF for each
10 um of strip gap) and 33 fF from x to MP's source. Moving the bars of M1
and MP to metal3 and keeping metal1 off half of MP's source strips brought
them to 45 and 23 fF, which was not enough. A gate resistor on MP or on M1,
capacitors at the sources, a bootstrapped MP and a larger ID2 each cost more
noise than the damper now used: 400 ohm in series with 50 fF from x to vss,
which adds loss above 5 GHz and little at 2.44 GHz. K is 1.78 to 1.84 at the
five corners in the clean-clone CI run of 2026-12-20 (extracted), for about
0.5 dB of NF at ss_hot.

Whole circuit stuck at start-up
-------------------------------

The first switch replica took its gate from an averaging network on the switch
gates. In the chain bench the controller's outputs are unknown at the
operating point, the LO mux holds every switch gate low, and the replica
started off, so the servo slewed for microseconds and the mission record
missed its gain. The replicas now take vcm_lo, which the LO mux holds at the
common mode in every mode, and every LO source starts at the 1.0 V common mode
for the operating point.

Servo under mismatch
--------------------

The servo bench also runs over 20 mismatch samples. With the first replica
(one finger) and followers of 1 um by 4 um, ID2 spread by 16 % (sigma) and 5 of
the 20 samples fell outside 64 to 96 uA. A full copy of M2 as replica and
followers and pair of larger area bring the spread to 5 to 6 % with every
sample in the window. The phase margin fell from 72 to 56 to 66 degrees with
the larger devices, still above 45 degrees.

I/Q gain mismatch (stretch)
---------------------------

The stretch row asks for 0.2 dB (sigma of 20 samples). It read 0.55 dB in the
first clean-clone CI run of 2026-12-20 (extracted). To find the dominant
devices the iq bench's samples were run once more with the mixer outputs
saved: the IF-level mismatch has a sigma of 0.35 dB and follows ID3I/ID3Q
(sigma 0.32 dB) with a correlation of 0.99, so M3I and M3Q dominate, and the
baseband amplifiers add 0.29 dB.

The first attempt, on the baseband part alone (input pair W 20 L 0.3 in 4
fingers, load resistors 16.3 um long), read 0.50 dB and was not kept. The
degeneration of the baseband pair made for the test mode (finding 11 above)
sets its gain by a resistor ratio rather than by gm, and brought the row to
0.35 dB in the second clean-clone CI run (extracted), with every binding row
still met. A larger M3 pair, the main term that is left, would add
capacitance at x and cost noise at ss_hot, so the row stays missed.

Bias headroom (finding 18)
--------------------------

The reference took its cascode gate from the drop on a 2.5 kohm resistor in
series with the diode. That drop shrank on low resistors while V_DSAT grew
when hot, so at ff_hot the reference xm0 and its copy xmq0 sat at 0.26 V
against 0.31 V of V_DSAT, and the copies ran up to 19 % high. The followers'
current sources and the OTA tail shared one common mode that moves 0.55 V
over the corners: the sources lost 108 mV at ss_cold and the tail 99 mV at
ff_hot. IB spread from 2.29 to 3.04 mA.

The operating-point bench now lists V_DS, V_DSAT and the margin of every
device meant to be saturated, and prints the smallest margin. The fixes:

- The cascode gate comes from its own branch, a regular-Vt diode at eight
  times the cascodes' density over lvt cascodes, fed by an uncascoded copy so
  that the reference starts without it. xm0 and xmq0 keep 120 to 210 mV.
- The MP replica's sink and the OTA tail take a gate at a quarter of the
  reference's density, because vg_p falls to 0.24 V at ss_cold. The PMOS
  reference runs at a quarter of its old density, which keeps the followers'
  sources 0.3 V up at ss_cold, and the followers are four times wider.
- The OTA pair is lvt, which lifts the tail at ff_hot without moving the
  input common mode. Raising the common mode, as first planned, starved the
  followers' sources and the pair at ss_cold.
- The switch replicas above M2 and in the servo sat 15 and 22 mV from V_DSAT
  at ff_hot, where x is only 0.50 V. Their gate line now comes from a 19:1
  divider on the LO mux's filter, 0.95 of the LO common mode, which gives
  them 63 and 71 mV there. M2's drain then sits about 50 mV below the
  switches' common source, so the static mirror ratio rises by a few percent
  (see the mirror row in the README). The first fix, replicas at a quarter
  of the switch pair's width, gave 55 mV but held M2's current below about
  0.45 mA (six times ID2) on large inputs, where M2 must follow M1's RF
  current, and the model's diode law then missed the swept current by 6.4
  to 12.8 % at three corners. The same quarter width in two fingers of
  2.5 um gained nothing (14 mV), because the kit's narrower bin has a higher
  V_DSAT.
- The baseband tails sat 20 mV from V_DSAT at ss_hot, because the IF common
  mode less the pair's V_GS sets their V_DS. The lvt pair gives them 111 mV.

Attempts that failed on the way, all on the schematic bias block: regular
cascodes with a 1/8 diode (vcas 1.40 V at ss_hot, its source at -135 mV,
xmcr at -22 mV at ff_hot); an lvt diode over lvt cascodes (L 4 left xm0 at
19 mV at ss_cold, L 8 put xmcr at -31 mV at ff_hot); regular pfets in the
cascode bias mirror (-111 mV at ss_cold); OTA loads of 8/2 (ID2 fell to
72.5 uA at ff_hot from their systematic offset); a sink at L 4 for the MP
replica (four times the area moved its current by 1.6 %). In the
operating_point runs of the clean-clone CI run of commit 1972e37 (extracted
core) the smallest margin is 63 mV (the core's switch replica at ff_hot),
and IB runs from 2.36 mA (ss_cold) to 2.93 mA (ff_hot). The bias block draws
about 40 uA more than before.

Failures of the first circuits
------------------------------

Mirror noise above the budget
   The mirror term, ``4 gamma Rs (gm2 + |Y_x|^2 / gm3)``, came out two to three
   times the plan's figure. The kit's short devices show gamma near 1.5 to
   1.8, the real part of Y_x is nearly twice gm2 (M1's and MP's output
   conductance), and Cx was 230 fF. An exploratory run of the first cut,
   outside the project's benches, read 8.5 dB at typical. The x tank cancels
   Cx, and a larger ID1 raises the signal current into x.

Early noise run at ss_hot
   Before the bias, the LO mux and the baseband amplifier were designed, the
   noise bench was run on the LNA with one mixer at ss_hot, with a fixture in
   place of the bias block. With the plan's sizes (ID1 1.5 mA, ID2 0.25 mA,
   no x tank) it read 9.5 to 10.9 dB, and 8.6 dB with the x tank, ID1 near
   3 mA and ID2 near 80 uA.

MP noise undegenerated at RF
   With MP at W 480 L 0.5, its gate-source capacitance shunts Rp at 2.44 GHz,
   and MP's channel noise read 0.85 of the source's. L 0.35 brings the
   capacitance down by more than half.

IB low at ss_cold
   MP's replica needed V_SG near 1.06 V at ss_cold, vg_p fell to 0.16 V and the
   cascoded NMOS sink left saturation, so IB fell to 2.3 to 2.4 mA at the ss
   corners. The drop on Rp came down to about 0.44 V, MP was made lvt and
   denser, and this one sink lost its cascode.

Servo out of range at ff_hot
   The first OTA had a PMOS input pair fed with x near 0.5 V. At ff_hot its tail
   node sat at 0.85 V, below the vg_lna the loop needed, and ID2 went to 289 uA.
   Source followers now shift both inputs up into an NMOS pair.

Servo offset
   With L of 1 and 2 um in the OTA, its systematic offset was 8 mV, which is
   25 % of ID2 with M2 in weak inversion. Longer channels (4 um pair and load)
   bring ID2 to 78 uA at typical against the 80 uA target.

Test mode with no conversion
   Without coupling from the switch gates to the common source, ID3 slews cs at
   1 to 2 V/ns against 8 V/ns of tone, and the clamped switch never conducts:
   the test-mode gain was 46 to 51 dB below mission. The gate-to-source MIMs
   (finding 11 above) fixed it. They are flat in mission mode, so only the RF
   current that they shunt is lost.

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

Time step, LO waveform and CPU time
-----------------------------------

The step was checked once at typical with the iq bench (20 mismatch samples,
schematic): 35 and 70 points per RF cycle gave gains within 0.016 dB of each
other in every sample, against the 0.05 dB allowed. The benches use 35 points
(11.7 ps). A check of conv at typical on the extracted core with 25 points
per cycle moved the I gain by 0.04 dB and the I/Q phase by 0.8 degrees, so 35
points stay.

With the extracted core the full run of 2026-12-20 took 152 CPU-minutes, over
the 150 allowed, and the chain bench alone 16 CPU-minutes a corner. Two
causes were found with short runs of the chain deck at typical (the first
60 ns, with ngspice's ``rusage``):

- The pulse sources of the LO set breakpoints at every edge corner and forced
  about 80 time points per LO cycle. The transient benches now take a
  tanh-shaped square wave with the same 10 to 90 % time (32 ps), which sets
  none. On conv at typical (extracted) the gains moved by 0.004 dB and the
  test deltas by 0.003 dB, and the run took 16 % less CPU time.
- With the controller's XSPICE devices in the deck, ngspice lowers ``trtol``
  from 7 to 1. That gave 50 % more time points than the same deck with the
  controller's outputs held by sources, and many rejected ones. The chain
  bench puts the analog step control back with ``option xtrtol=7``, as conv
  has it. Its gain moved by 0.02 dB at typical, and a corner takes 8.3
  CPU-minutes instead of 16.

A looser ``reltol`` (2e-3) saved another 12 % on conv and was not taken. The
README gives the CPU time of the clean-clone CI run that followed.

The Verilog-A model against the transistors
-------------------------------------------

The model (``model/frontend.va``) takes every parameter from block decks at the
corner (``benches/model/``): the core's input admittance, the drive into node
x, node x as M2, a conductance, a capacitance and the tank, M2's current law,
the mirror ratios, the LO mux's RC, the switch pair's split, the RF current
that reaches the switches, the IF load and the baseband pair. The model bench
then runs the receiver on transistors and the model on the same 2.45 GHz,
-50 dBm mission-mode stimulus. Four attempts were needed, all at tt on the
extracted core with ``signoff sim signoff/frontend.toml model --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 50 14 36

   * - Attempt
     - Model minus transistors
     - What it showed
   * - Common source of each pair as R and C fitted from 0.1 to 2.45 GHz with
       both gates at 1.0 V; IF load measured with both switches half on
     - -4.1 dB, I and Q 0.8 dB apart
     - The injected IF current also flowed from one side to the other through
       the two switches, so the IF load read 6.5 kohm in place of 8.9 kohm. The
       I/Q difference came from the model's own time step (next row).
   * - IF load with one switch on, model on the transistors' 11.7 ps step
     - -0.7 dB (I), -1.4 dB (Q)
     - The tanh switching function turns in about 10 ps, less than one step,
       so its edges were sampled unevenly and differently for I and Q. At a
       quarter of the step, I and Q agree within 0.01 dB and Q is 90.0 degrees
       from I. The model keeps that step (2.925 ps), about 2 s of CPU a run.
   * - LO mux RC (20 ps) added between the LO pins and the switching function
     - +0.63 dB (+0.31 at ss_hot, -0.25 at ff_cold)
     - The common source was still taken with both switches half on, where it
       shows about 1.2 times the conductance of one switch carrying all of
       ID3, so too little RF current was lost into its capacitance.
   * - RF current that reaches the switches measured in a short transient with
       one switch on, its capacitance set from that share, and the pair's
       conductance moving between the one-on and the half-on value with the
       switching function
     - +0.24 dB
     - Kept. With the large-signal changes below, the clean-clone CI run of
       commit bf8eb00 reads -0.04 to +0.60 dB over the five corners (+0.26
       at tt, +0.60 at ss_cold).

Two readings of the common source from AC runs alone failed on the way: the
admittance -gm3 v(x) / v(cs) at 2.45 GHz alone gave -2.8 dB, because M3's
gate-drain capacitance and its delay rotate it, and its real part turns
negative near 4 GHz. Only the transient, which measures the switch's own
current, gives a share that holds.

Large signals took three more attempts, judged at tt by ``signoff sim
model/sweeps.toml p1db --corner tt`` against transistor runs of the model
bench's receiver deck at -28 to -15 dBm (extracted core). Those runs were
transients of 130 ns whose compression had not settled. In them the gain
rises by 0.15 dB at -28 dBm, falls by 0.44 dB at -24 dBm, 0.94 dB at -23 dBm,
1.8 dB at -22 dBm and 5 dB at -20 dBm. At -24 dBm node x swings from
-0.19 to +0.14 V about its bias and its DC falls by 34 mV; M2's mean current
rises from 77 to 130 uA because M1's falls with its drain, and M3I's follows.

.. list-table::
   :header-rows: 1
   :widths: 50 14 36

   * - Attempt
     - Model P1dB at tt
     - What it showed
   * - M2 as a square law with a hard cut-off at -V_ov
     - -25.3 dBm
     - Compresses 2.3 dB too early. The transistors have compressed by
       0.07 dB there.
   * - M2 as ln^2(1 + exp(...)) through the operating point, n_ut fitted to a
       DC sweep of x, and the x tank's DC block in the model
     - -27.9 dBm
     - Worse. The sweep's axis was the source behind 50 ohm, which carries
       the three transistors' 230 uA, so it read 12 mV low and the law came
       out far too sharp (n_ut 11 mV). On v(x) itself n_ut is 27.5 mV and the
       law meets the transistor's currents within 10 % from -0.1 to +0.13 V,
       but the P1dB was still -26.4 dBm.
   * - The pair's common source given the same kind of law, so that its
       conductance grows with the rectified current, and the baseband pair's
       gain made to fall with its input common mode (a logistic step fitted to
       a DC sweep of that common mode)
     - -21.6 dBm
     - Kept. The model now expands by up to 1 dB near -26 dBm. Once settled
       the transistors compress near -25 dBm (design review, case 22) and
       have collapsed at the model's P1dB, so the model's P1dB at tt is
       optimistic by some 3 dB, and its blocker curves should be read with
       that in mind.

The remaining difference is a matter for a later attempt: the model's switch
law takes its curvature from the ratio of the pair's conductance with both
switches half on to that with one on, a DC reading, and it overstates how much
the mixer gains as the rectified current grows. Blocker levels near and above
the input P1dB from the model should be read with that in mind.

Crossed corners
---------------

The shortest benches ran once at corners that the specification's ranges allow
but the locked corners do not hold: ss at 1.98 V (hot and cold), ss with low
passives, ff at 1.62 V (hot and cold), ff with high passives, and tt with
either passive corner (``signoff sim`` on a scratch copy of the configuration
with those corners, extracted core, working tree of 2026-12-20 before the
model). sparam, noise, servo and mirror met every row. The worst figures were
S11 -12.6 dB (ff, 1.98 V, -40 C, high passives), K 1.62 (ss, 1.98 V, 105 C), NF
7.43 dB (ff, 1.62 V, 105 C, high passives) and phase margin 56.7 degrees. conv
met every row at ss with low passives (hot and cold) and at ff, 1.62 V, 105 C:
gain 25.5 dB and test-mode deltas within -0.54 dB.

The LO mux failed its mode check at ff, 1.62 V, 105 C, with either passive
corner: the disabled paths leaked 117 uA against the check's 10 uA, with lo_ip
at 0.4 V and the opposite pin at 1.6 V. The pfet wells of the transmission
gates sit at 0.8 vdd, about 1.3 V at 1.62 V, while the LO pins reach 1.6 V, so
the off lvt pfets have a terminal 0.3 V above their well and conduct on fast
silicon at 105 C. At the locked ff_hot corner (1.98 V) the well is at 1.58 V
and the same path leaks 63 nA. The case is kept as the project row
``lo_mux_modes_low_supply`` (ff_hot at 1.62 V) and stands in the pending list.
The fix is a well bias that follows the LO's top rather than the supply, which
must be weighed against the 2.0 V device-voltage row that the same bias holds
at ff_hot; it has not been tried.

The servo bench's ID2 in power-down (no row) is 42 to 43 uA at ff, 1.62 V,
105 C, and 52 uA at the locked ff_hot.
