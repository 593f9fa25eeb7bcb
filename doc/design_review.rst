Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand
calculation, and a second set of cases was raised later against the plan and
the specification. The table keeps each case that held, its severity, what was
done about it, and the run or test that covers it. "Now" means the covering run
is in the tree and runs in CI; "later" means it comes with a part that is not
built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 25 6

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - When
   * - 1
     - ID2 = IB - ID1 set by plain replicas. The DC resistance of Ls beside the
       50 ohm source moves M1's source, ID2 rises by more than half, and at
       ss_cold with high resistors the mixer output drops until the baseband
       tail starves.
     - high
     - A slow servo holds x at the gate voltage of a replica diode carrying
       ID2/4 and drives vg_lna. ID2 is held within 20 % at every corner.
     - servo bench (``id2_ua``, ``id2_ramp_ua``, ``id2_release_ua`` at every
       corner, project rows ``id2_after_ramp`` and ``id2_after_power_down``);
       ``servo_phase_margin``; ``gain_with_mismatch`` over 20 samples; conv at
       ss_cold
     - now
   * - 2
     - The noise budget undercounted the mirror term, so NF at ss_hot came out
       near the 8 dB limit.
     - high
     - The noise bench was run on the LNA with one mixer at ss_hot before the
       other blocks were designed. It read 9.5 to 10.9 dB for the plan's
       sizes, which led to the x tank and a larger ID1 (see the design notes).
     - noise bench at every corner (``noise_figure``)
     - now
   * - 3
     - vg_p from a 1:16 replica without a bypass adds the replica's noise
       sixteen times over.
     - high
     - A 2 pF MIM from vg_p to vdd at MP.
     - noise bench; its per-device listing shows the bias devices
     - now
   * - 4
     - A source resistor at the circuit temperature refers F - 1 to 378 K at
       ss_hot, so a true 8.3 dB reads 7.35 dB.
     - medium
     - The source resistor is held at 290 K. ngspice 45 ignores a resistor's
       ``temp`` for noise, so the bench sets ``dtemp`` from the circuit
       temperature, and the measurement refuses a source that is not at 290 K.
     - pytest: a 6 dB pad (power ratio 4) at 105 C reads F = 4.91
     - now
   * - 5
     - The CPU budget covered only the chain bench.
     - high
     - Records of 130 ns, one line of CPU time for every bench, and a one-time
       check that 35 and 70 points per RF cycle agree within 0.05 dB.
     - time-step check in the design notes; CI wall time in the README
     - now
   * - 6
     - The chain bench passes when the word is lost, because sen and sdi
       launched on the sampling edge can give 7 or 9 bits.
     - medium
     - sen and sdi change on the falling clock edge. At the register update
       lo_ip becomes the 0.6 V tone and the other LO pins sit at 1.0 V through
       50 ohm. The bench prints no gain unless the word was taken, the test-LO
       I gain is within 3 dB of mission and the Q amplitude fell by 20 dB.
     - chain bench (``chain_gain_typical``, ``chain_gain``); the controller's
       own bench with 7-bit and 9-bit words, a wrong key, mode 11 and a reset
       inside a word
     - now (chain); later (controller bench)
   * - 7
     - At ss_cold a regular transmission gate has a dead band near 1.0 V, a
       2 GHz pole with the switch gate.
     - low
     - lvt transmission gates sized for at most 570 ohm from 0.4 to 1.6 V.
     - lo_mux bench (project row ``lo_mux_on_resistance`` at every corner);
       ``test_gain_delta`` rows at ss_cold
     - now
   * - 8
     - A 5 GHz pole at x and a mirror noise term of 0.9 cannot both be had.
     - medium
     - The mirror point is chosen for noise, with the x tank taking out the
       capacitance at x.
     - noise and conv benches at every corner
     - now
   * - 9
     - No bench checks that I and Q are in quadrature. With both mixers on the
       I phase, or with lo_qp and lo_qn swapped, every gain row still passes.
     - high
     - conv, iq and chain fit the phase as well as the amplitude, and print no
       gain unless Q leads I by 90 +/- 5 degrees at the outputs (Q lags I at
       the LO, RF above the LO).
     - conv (project row ``iq_quadrature``), iq, chain
     - now
   * - 10
     - A servo that fails to start passes sign-off: the only servo row read a
       loop-gain analysis at whatever operating point ngspice found.
     - high
     - The servo bench ramps the supply over 2 us, then pulses pd, and prints
       ``phase_margin_deg`` only if ID2 is within 20 % of its target after
       both.
     - servo bench at every corner
     - now
   * - 11
     - In test-LO I and test-LO Q the outputs carry a differential offset of
       -80 to -325 mV, and the test-mode loss follows it (-4.2 dB at ss_cold),
       because the driven and the clamped switch conduct unequally on average
       and the baseband pair is steered off centre.
     - high
     - The loss was split at ss_cold: -0.35 dB at the mixer outputs (the
       common source's lag), -3.36 dB in the baseband pair (the offset). The
       gate-to-source MIMs are sized for equal average conduction on the drawn
       core (150 fF), the LO common-mode filter is four times faster, so
       the offset no longer drifts after a mode change, and the baseband pair
       is degenerated for twice the linear range.
     - conv and chain print the offset and drift of I and Q in every record;
       ``test_gain_delta_i``, ``test_gain_delta_q`` and ``chain_gain`` at every
       corner
     - now
   * - 12
     - The test-mode records were still settling inside the fitted IF cycle,
       and a fit without a slope read the test gain 0.2 to 0.4 dB high.
     - medium
     - The tone fit takes a constant and a slope. Each test-mode record of
       conv runs from its own operating point and keeps its last 130 ns after
       100 ns, and the fitted cycle comes after 130 ns of settling.
     - pytest: a tone over a ramp, which the fit without a slope gets wrong;
       conv and iq at every corner
     - now
   * - 13
     - Weak gate drivers let each enabled transmission gate's gates follow the
       LO past the rails: at ff_cold 2.25 V and -0.33 V, about 2.3 V across
       the off drivers, and drain junctions forward-biased by 0.27 to 0.33 V.
     - medium
     - The pfet's gate and well are fed through poly resistors from strong
       drivers, the well sits on deep n-well, and the nfet's gate is held at
       its rail by a MIM.
     - lo_mux bench with the LO running in mission and both test modes at
       every corner (project rows ``lo_mux_device_voltage``, at most 2.0 V, and
       ``lo_mux_junction_forward``, at most 0.2 V)
     - now
   * - 14
     - The mirror was not 1:1. M3's drain sat 0.3 V below M2's, and
       drain-induced barrier lowering at L 0.15 put ID3/ID2 near 0.73.
     - medium
     - M2 and M3 at L 0.35, and a replica of a switch pair at the LO common
       mode above M2, so both drains sit alike at every corner. The x tank was
       retuned.
     - mirror bench (project row ``mirror_rf_ratio``, 0.9 to 1.1 at every
       corner; it also prints ID3/ID2)
     - now
   * - 15
     - The extracted core adds nodes to every transient, and the CPU budget
       was counted on the schematic.
     - low
     - CPU time recorded per bench after extraction. The LO of the transient
       benches is a smooth square wave with real edges, which sets no
       breakpoints, and the chain bench keeps ngspice's usual step control
       beside the controller's XSPICE devices. The design notes keep the
       figures.
     - README's CI line with wall and CPU time of the clean-clone run and the
       longest bench
     - now
   * - 16
     - The LO mux leaks 117 uA through its disabled paths on ff at 105 C and
       1.62 V. The review blamed the pfet wells at 0.8 vdd.
     - high
     - Not fixed. The leak is the disabled lvt pfets' own channel, with the
       gate 20 mV above a pin at 1.6 V. Wells at 1.62 V still gave 50 uA, and
       longer pfets reached 6.7 to 9.5 uA only with a well level that no
       reference here holds and junctions past their row. Three attempts are
       in the design notes.
     - lo_mux bench at ff_hot and 1.62 V (``lo_mux_modes_low_supply``, pending;
       ``lo_mux_power_down_gates_low_supply`` and
       ``lo_mux_device_voltage_low_supply``); the bench prints the figures that
       it used to judge itself, each held by a row at the old limit
     - now (the row stays in ``signoff/pending``)
   * - 17
     - Power-down draws about 80 uA at ff_hot, most of it MP leaking through
       the switch replica into M2, and no row covers it.
     - medium
     - In power-down the LO mux pulls vsw to vss, so the replicas and M2 turn
       off, and opens its well divider. The servo OTA's pair, which then
       conducted 43 uA, has its gates held low, and the LO mux's logic pfets
       are at L 0.18. 0.41 uA at ff_hot.
     - power_down bench at every corner (project row ``power_down_current``,
       at most 10 uA; it prints the LO pins' current too);
       ``id2_after_power_down``, with vsw from the LO mux in the servo bench
     - now
   * - 18
     - Bias devices out of saturation at ff_hot and ss_cold (the reference,
       its copy, the OTA tail, the followers' sources, the switch replicas),
       and IB spread from 2.29 to 3.04 mA.
     - medium
     - Cascode bias from its own branch, quarter-density sinks and PMOS
       reference, lvt OTA pair, the switch replicas' gate at 0.95 of the LO
       common mode, lvt baseband pair. The smallest margin is 63 mV and IB
       spans 2.36 to 2.93 mA.
     - operating_point bench at every corner (project row
       ``saturation_margin``, at least 50 mV; the log names every device)
     - now
   * - 19
     - The mirror row is measured with the switch gates static. With the
       mission LO running, ID3/ID2 and the RF ratio reach 1.10 at ss_cold.
     - medium
     - The mirror bench runs the mission LO, and the mirror is made less
       sensitive to V_DS. Note that the lower replica gate of case 18 puts
       M2's drain about 50 mV lower still.
     - ``mirror_rf_ratio`` with the LO running, every corner
     - later (the chip's conditions in the benches)
   * - 20
     - The routes from the pad to rf and from x to the tank carry no load. NF
       at ss_hot is 8.19 dB with 100 fF more at x.
     - high
     - Estimated wire loads in the receiver fixture, NF at ss_hot at most
       7.5 dB with them.
     - ``noise_figure`` and ``input_s11`` with the wire loads, every corner
     - later (the chip's conditions in the benches)
   * - 21
     - With 1 nH in the IP's ground S11 is -6.8 dB at ff_cold and K 0.46 near
       10 GHz.
     - medium
     - A second sparam run with 0.5 nH in the IP's ground; the datasheet
       states the ground the IP needs.
     - project rows ``input_s11_ground`` and ``rollett_k_ground``
     - later (the chip's conditions in the benches)
   * - 22
     - The receiver compresses near -25 dBm once settled and rails above
       -20 dBm, where a Bluetooth Low Energy receiver must work at -10 dBm.
     - high
     - A high-linearity mode (mode 11), carried into the model.
     - hl rows, every corner
     - later (high-linearity mode)
   * - 23
     - The tester's gain window spans supply and temperature that a 27 C,
       1.8 V tester never applies.
     - low
     - The window is taken from conv at the three process corners at 27 C
       and 1.8 V and from the mismatch samples at tt.
     - ``make tester-window``, recorded in the datasheet with its run
     - now
   * - 24
     - A diode for the high-linearity mode at minimum L adds about 190 fF at
       x, worth 0.7 dB or more of NF at ss_hot.
     - high
     - Its gate is switched off x and held at vss in mission mode, and what
       stays on x is counted in the tank.
     - ``noise_figure`` with the hl devices present
     - later (high-linearity mode)
   * - 25
     - The hl gain step is 20 log10(1 + N H), not 20 log10(1 + N).
     - medium
     - Superseded by case 29.
     - hl gain rows
     - later (high-linearity mode)
   * - 26
     - Powering down by grounding vcm_lo fails once the replicas take their
       own gate line, and draws 91 uA from lo_ip.
     - medium
     - The LO mux opens the filter from lo_ip with a series switch before it
       pulls vcm_lo to vss. The LO pins draw 66 nA at ff_hot.
     - power_down bench (``power_down_current``; the LO pins' current is
       printed beside it)
     - now
   * - 27
     - The new records add 21 to 25 CPU-minutes to a run of 125 to 135.
     - medium
     - The baseband-tail fault is kept on the model's row alone. The
       power-down and operating-point benches are short.
     - README's CI line with wall and CPU time of the clean-clone run
     - now
   * - 28
     - On a switch between mission and hl the servo must move the bias with a
       fraction of its loop gain, and no bench looks inside that time.
     - medium
     - The servo bench switches to hl and back.
     - project row on the settling time, at most 2 us
     - later (high-linearity mode)
   * - 29
     - The first hl form (ten units of M2 beside M2) gave a step of 13.2 to
       14.9 dB and lost 4.7 to 7.1 dB at -10 dBm.
     - high
     - hl feeds the diodes at x from a switched PMOS source, so ID1 stays.
     - hl rows
     - later (high-linearity mode)
   * - 30
     - IIP2 near +3 dBm at tt with no mismatch, and a mission output offset
       of -22 to -31 mV, from unbalanced switch-pair wiring.
     - high
     - Balance the switch pairs' wiring and the LO mux's paths.
     - project row on the mission output offset; a recorded two-tone run
     - later (the chip's conditions in the benches)
   * - 31
     - Documents gave transistor compression from unsettled 130 ns runs,
       power-down current without the controller, and no ground for S11 and
       K.
     - low
     - Documents corrected; no circuit or limit changed.
     - datasheet, README
     - now

Cases 9 and 10 held for the plan as written, since it had neither check. On
the first circuits, in the sign-off run of 2026-12-19, Q led I by 89.5 to
90.1 degrees at the five corners (conv), and ID2 came back to 75 to 83 uA
after the ramp and after power-down at all five corners (servo).

Cases 11 to 15 came from a review of the first whole circuit and its CI run.
The servo bench's power-down source had time points that did not increase,
which ngspice corrected with a warning; its points now increase, and the pulse
runs from 40 to 45 us.

Cases 16 to 30 came from a review of the specification as built and of the
plan beyond it. The figures under "now" are from ``signoff sim`` runs of the
benches named, on the extracted core. Case 16 was checked against its own
premise first: driving every well from an ideal source at 1.62 V left 50 uA,
so the well bias was not the cause.

