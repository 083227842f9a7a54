Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who had only the
requirements and the plan. Each finding below was shown with a failing case. The fixes are part of
the architecture, and each finding has a bench, test or recorded run that shows it fixed. Benches
named here run in ``signoff run signoff/vilnestbuffer.toml`` at every corner unless a corner is
named. Runs outside CI are recorded in ``doc/runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Parasitic poles at 5 GB with F = 1 2 4 4.5 leave 44.6 degrees at tt and 42.8 at ff_cold.
     - Blocker
     - The stage-1 mirror pole stays above 10 GB, the Gm2 and Gm3 mirror poles and the S_fb pole
       above 20 GB, at most 7 degrees in all.
     - ``loopgain`` (``pm_deg``, rows ``phase_margin`` and ``unity_gain_bandwidth``) at tt and
       ff_cold, with 55 degrees as the schematic target at tt.
   * - F = 1 2 4 4.5 has a closed-loop pair at 3.2 GB with a damping of 0.22, which the phase
       margin does not show.
     - Blocker
     - F = 1 2 5 7 (62 degrees, 11 dB, least damping 0.47 ideal). The gain margin is the project's
       own row of at least 6 dB at every corner, and the step bench prints the overshoot.
     - ``loopgain`` (``gm_db``, row ``gain_margin``) and ``step`` (``overshoot_pct``) at tt and
       ff_cold. ``tests/test_sizing.py`` checks the ideal margins and damping of both ratio sets.
   * - A search that keeps a bit while CMP is high truncates, leaving up to a full step
       (0.28 mV at +5.2 mV, tt).
     - Major
     - A half-step unit in ``trim_dac`` is on while CAL is high, so the search rounds. Span of
       +-11 mV at tt and at least +-8.5 mV at every corner, unit sigma below 3%.
     - ``tests/test_sar.py`` sweeps a known offset and keeps the residual within half a step.
       ``offset`` prints ``trimmed_signed_uv`` for 20 samples at each corner, ss_hot and ff_cold
       among them.
   * - S_fb has about 0.1 V of overdrive at ss_cold and nearly stops at OUT = 0.42 V.
     - Major
     - S_fb is sized at ss_cold with OUT at 0.35 V for Ron times C_INN below 0.25 ns, on a long
       channel for its lower threshold.
     - ``loopgain`` at ss_cold with VREF at 0.3 V in CI and at 0.35 V as a recorded run, and
       ``step`` at ss_cold.
   * - The 16 calibration transients were missing from the CI time, and a 1 ns step passes the
       30 minute bench limit.
     - Major
     - The time step may grow to about 50 ns between clock edges, planted faults go on short
       rows, and the first whole CI run is timed.
     - One ss_cold ``calibration`` run and one whole ``.ci/run``, both timed and recorded.
   * - The SAR timing budget used a slew that never occurs and left out the recovery of N1B from
       its rail.
     - Minor
     - The budget is restated as I_LSB / (2 Cm1), about 15 mV/us, and each decision is read a
       full period after its code is set.
     - ``calibration`` (rows ``calibration_time`` and ``calibration_error``) at ss_hot and
       ss_cold.
   * - DONE rose with CAL while OUT was up to 0.87 V from the reference, and EN had no
       synchroniser.
     - Minor
     - DONE rises one period after CAL falls. EN passes a two-stage synchroniser. CAL falls by
       400 us and DONE rises by 450 us.
     - ``calibration`` prints ``error_at_done_uv``, OUT against VREF at the DONE edge.
       ``tests/test_sar_logic.py`` releases EN at several CLK phases in Icarus.

Review of the first circuit and of the plan for the drawn core
--------------------------------------------------------------

The first whole circuit was reviewed again as netlists, benches and waveforms, and the plan for the
drawn core, the model, the logic and the flow was reviewed by a reviewer who had the requirements,
the plan and the first circuit. The findings and their coverage are below. Findings 14 and 15 are
covered by the model and logic benches, which were built after this review.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The IBIAS pin sat at two gate voltages (0.91 V at ss_cold), which left the system's 10 uA
       PMOS source 0.17 V. The benches fed IBIAS from an ideal source, which hid it.
     - Major
     - IBIAS drives the VBN reference diode alone, so it sits at one NMOS gate voltage. The
       cascode gate of the source reference copy comes from a branch of its own. Every bench
       feeds IBIAS from a kit PMOS mirror (``benches/ibias_source.inc``).
     - ``bias`` prints ``ibias_headroom_v``, held at 0.4 V or more at every corner by the
       project's row ``ibias_headroom``.
   * - The unity-gain bandwidth had 6% over the row at ss_hot on the schematic (21.2 MHz), and
       the row is judged on the extracted core.
     - Major
     - The stage currents were raised for at least 23 MHz at ss_hot on the schematic, with at
       least 55 degrees and 8 dB at ff_cold and at most 1.8 mA at tt.
     - ``loopgain`` at every corner in CI on the extracted core (rows
       ``unity_gain_bandwidth``, ``phase_margin`` and ``gain_margin``), and the schematic runs
       in ``doc/runs.rst``.
   * - 300 mismatch samples reached code 58 at ss_cold and code 13 at ff_hot, and nothing
       printed how close the edge of the trim span was.
     - Minor
     - The offset bench prints the input-referred correction at codes 0 and 63 against the start
       code, and the systematic offset was centred over the corners.
     - ``offset`` at every corner in CI (the project's rows ``trim_span_low`` and
       ``trim_span_high``, at least 8 mV), and ``make yield`` at ss_cold and ff_hot with 300
       samples (``doc/yield.md``).
   * - ``cm1_half_area`` patched only the schematic, so once the core is simulated as extracted
       from its layout the fault is not seen.
     - Major
     - The layout script takes every size from the schematic, so the fault draws the half-size
       Cm1 too, and its fault entry rebuilds the core with ``make layout``.
     - The ``cm1_half_area`` fault entry of ``signoff/vilnestbuffer.toml`` in CI.
   * - A cascode-gate branch fed by a copy on VBP closes a loop through the source reference,
       and at ss_cold it stayed at zero current 500 us after EN.
     - Major
     - The cascode branch copies IBIAS into a PMOS diode of its own and never passes through
       VBP, so the tree has no loop that can rest at zero current and needs no start-up device.
     - ``calibration`` at every corner in CI starts the whole circuit from EN, and ``bias``
       prints the headroom at every corner.
   * - The Gm1 and Gmf1 pairs cannot share one array, because their bulks are different tails.
     - Major
     - Two common-centroid arrays, each in an n-well of its own tied to its own tail, 1.92 um
       apart.
     - LVS of the drawn core in ``signoff/ngcc_amp.toml``.
   * - A fixed-step model with an explicit 1 ns step diverges on the inner pole pair, and a
       0.25 ns step overruns CI.
     - Major
     - The model advances by its exact discrete-time matrices, and the offset sweep takes each
       decision from the model's trim table.
     - The ``model`` bench at every corner in CI (rows ``model_agreement``, ``trim_residual`` and
       ``model_calibration_time``), 15 to 20 s a corner on one core, and 598 s for every row of
       the buffer in the CI run on ``92e86bc`` (``doc/runs.rst``).
   * - A logic bench with a 1 mV or one-step tolerance passes a search that never judges bit 0.
     - Major
     - The logic bench demands the nearest code, with test offsets at least a tenth of a step
       from a transition, and bounds the residual at half a step plus the table's DNL.
     - The ``logic`` bench in CI (rows ``logic_bench`` and ``logic_reset``), and the planted fault
       ``sar_search_ends_early``, which ends the search after bit 1 and fails 32 of the 64
       calibrations.

Review of the buffer in use
---------------------------

The built buffer was run, with the core extracted, in cases of use that no row of the
specification covers: EN low, the code held while the temperature moves, and loads other than
10 pF. A reviewer who had the requirements, the plan and the built circuit then worked cases
through the plan for these cases and for the drawn blocks. The findings on power-down and on the
load range are closed below, and so are those on the code held over temperature. The finding on
the drawn trim DAC is open until the DAC is drawn, and its block stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With EN low the buffer drew 0.62 mA at tt and 3.25 mA at ff_hot, because V02 floated up
       to 0.92 V and turned on stage 3.
     - Major
     - The core takes EN as a port. Switches hold N1B, V02 and V03 at VSS and P2, P3 and the
       output source's gate at VDD while EN is low.
     - ``powerdown`` (a transient with EN low, the system's bias mirror on a supply of its own)
       and the project's row ``powerdown_current``, at most 5 uA at every corner in CI. The
       calibration rows start after 120 us with EN low, and one ``make cal CORNER=ss_cold`` is
       recorded in ``doc/runs.rst``.
   * - At ff_cold with 22 pF the follower rang at 137 MHz (gain margin 2.6 dB, a second 0 dB
       crossing at 138 MHz), and at 47 and 100 pF it oscillated.
     - Major
     - A push-pull output (next rows). The loop-gain measurement reports the margins at every
       0 dB and every -180 degree crossing and counts the 0 dB crossings.
     - The project's rows ``phase_margin_cload``, ``gain_margin_cload`` and ``loop_crossings``
       at 0 and 22 pF at every corner in CI, and the stretch row ``settling_cload`` (step at
       22 pF). ``tests/test_measure.py`` checks a resonance that crosses 0 dB three times.
   * - Scaling the output stage by 1.29 reached 6.3 dB at 22 pF at ff_cold but took the tt supply
       to 2.006 mA.
     - Major
     - The output source is driven, so it adds transconductance without more current.
     - The project's row ``supply_current_budget``, at most 1.9 mA at tt in CI, beside the
       specification's 2.0 mA, and the load rows.
   * - Driving the 357/1 um output source from V03 put its 3.19 pF gate on V03 and took the
       phase margin to -41 degrees at tt.
     - Major
     - A short source (146.4/0.13 um) whose gate is coupled to V03 by 1.35 pF and held at DC by a
       one-finger replica diode, so V03 sees about 0.2 pF and the quiescent current is a mirror's.
     - ``loopgain`` and the load rows at every corner in CI, ``bias`` prints the supply current
       at every corner, the model's agreement row, and ``make crossings`` (``doc/crossings.md``).
   * - With the final code held, OUT left VREF by up to 1.85 mV at tt (calibrated at 27 C) and
       4.46 mV at ss_cold (calibrated at -40 C, read at 85 C). The systematic offset at the DAC's
       neutral code moved by -15.6 uV/C and the input-referred step by +0.24 %/C.
     - Major
     - The stage-2 input and its twin take the first-stage diode's length and finger width, and
       the DAC unit current follows a replica of the input pair (next rows).
     - The offset bench holds the final code at -40 and 85 C, and the project's row
       ``held_offset`` holds every one of 20 samples at every corner at 1000 uV in CI (809 uV
       worst in the recorded attempt 2, ``doc/runs.rst``). ``make yield`` records the held offset
       of 300 samples at ss_cold and ff_hot (970.6 uV worst, at ss_cold).
   * - The stage-2 input at 14/1 um cut the drift to about -2 uV/C but lowered Gm2 from 0.99 to
       0.71 mS, which cost 8 degrees of phase margin and 1.4 MHz at ss_hot.
     - Major
     - XM6 and XM10 are 18/1 um in XM4's 6 um fingers, and stage 2 is scaled to about 110 uA, so
       XM6 carries about a quarter more per um than XM4 and its higher drain voltage is taken up.
       Gm2 is 1.02 mS at tt.
     - ``loopgain`` at 0, 10 and 22 pF, ``openloop``, ``psrr``, ``step`` and ``powerdown`` at every
       corner, the core's own row at ss_hot and the supply-current row at tt, all in CI, and
       ``make crossings``.
   * - A step set by IBIAS times rsil, or by a constant-gm reference, moves by 30 to 50 % over
       temperature, because rsil rises by 49 % from -40 to 85 C.
     - Minor
     - A replica of the input pair at Gm1's length and current density, its tail a copy of the
       first-stage tail, sees one fifteenth of a follower's copy of VREF across a ladder of like
       rsil units, and half of its difference current feeds the DAC's unit diode. Its drains are
       held at one voltage by flipped followers. VREF sees gates only, and nothing comes from VDD.
     - The project's row ``trim_step_temperature`` holds the change of the span from -40 to 85 C
       within 5 % at every corner in CI (+1.4 to +1.6 % without mismatch), and
       ``dac_reference_start`` holds VBD's settling from EN at 50 us at every corner.
   * - The planted DAC fault goes uncaught once the DAC is drawn, because the fault patches only
       the schematic and a fixed 64-unit array cannot draw the patched 80 units.
     - Major
     - Open. The DAC is still a schematic, so ``trim_bit4_double`` is still caught by the model's
       trim residual. When the DAC is drawn, its script must size its array from the schematic's
       unit counts and the fault entry must rebuild the layout.
     - ``drawn_blocks`` in ``signoff/pending``.

Review of the supply after calibration
--------------------------------------

The built buffer, core extracted, was run with the trim at mid-code and the supply moved from each
corner's value to the other end of its range. OUT less VREF moved by -334 uV (tt, 1.20 to 1.32 V)
to -861 uV (ss_hot), a DC rejection near 49 dB. A reviewer who had the requirements, the plan and
the built circuit then split the shift into its causes with short runs. All four findings are
closed. The stretch row on the shift itself stays open, with its best figure, in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - At ss_cold with the trim at code 32, OUT less VREF moved by -689 uV from 1.08 to 1.32 V.
       About -375 uV came from the drain of the Gm2 input XM6, which follows VDD through P2, about
       -150 uV from the first-stage tail and about -165 uV from the stage-2 mirror ratio.
     - Major
     - An NMOS cascode XM33 (24/0.3 um) holds XM6's drain. Its gate VBC is a long NMOS diode of
       the bias tree fed from VBP, so it is referred to VSS, and EN low turns it off and holds it
       at VSS. The mirror ratio term is left to its own budget.
     - The project's row ``held_supply`` holds every one of 20 samples at every corner at 600 uV
       in CI, and the stretch row ``supply_shift`` prints the move of each corner (180 to 222 uV,
       open). ``loopgain`` at 0, 10 and 22 pF, ``psrr`` and ``held_offset`` at every corner, the
       core's own row, and ``make crossings``.
   * - The trim step grew by 3.6 % from 1.08 to 1.32 V at ss_cold, because the DAC unit current
       and the tail each followed the supply, at different rates.
     - Major
     - The unit current comes from a replica of the input pair with a tail finger of its own, and
       a servo in the bias tree sets VBP so that a replica finger of the first-stage tail, its
       drain held at the replica pair's tail node, carries a copy of IBIAS. The diode that set VBP
       before stays, so VBP conducts from EN rising and the loop has no rest at zero current.
     - The project's row ``trim_step_supply`` holds the change of the span from 1.08 to 1.32 V
       within 1 % at every corner in CI (+0.07 to +0.53 %), and ``tail_servo_start`` holds VBP's
       settling from EN at 50 us at every corner (0.64 us worst, on ``52a9ad9``).
   * - A step reference taken from an rsil divider of VDD held over temperature but rose by 22 %
       over the supply range.
     - Major
     - The step's reference is the bias tree's copy of VREF across a ladder of like rsil units, and
       VREF sees gates only. Nothing in the DAC's reference comes from VDD.
     - ``trim_step_supply`` and ``held_supply`` in CI, as above.
   * - The tt corner calibrates at 1.2 V, so a code held from there covers half the range, and a
       part calibrated at 1.08 V and run at 1.32 V was 1.8 times further off.
     - Minor
     - At every corner whose supply lies inside the range, the offset bench also runs the search at
       1.08 V and at 1.32 V and reads each code at the other end.
     - ``held_supply`` at tt in CI, which takes the worst of the three searches.
   * - A final value taken 1.1 us after the step, inside the 0.3 us tail, gave 159.8 ns at ff_hot
       instead of 244.8 ns.
     - Minor
     - A 4 us record, and a measure that fails on drift.
     - ``tests/test_measure.py`` and ``step`` in CI.

The same review checked, without a fault, a servo that sets the driven source's gate so that a
replica finger with its drain at VREF carries its share, modelled ideally. It is now built in the
core. XMsr, one of the source's fingers, has its drain held at INP, which is VREF in the buffer,
and a PMOS-input amplifier adds to the current of the diode XM23 through XMsg until XMsr carries a
copy of IBIAS, so the source carries 32 times that copy. The diode keeps a 5 uA floor, so the
source conducts from EN rising, and EN low holds the servo's nodes at VSS. In ``signoff run
signoff/vilnestbuffer.toml`` on ``acc0ade`` the project's 1.9 mA budget, now judged at every
corner, read 1.830 to 1.863 mA, the new row ``source_servo_start`` 0.47 to 0.96 us, the least gain
margin at 22 pF 6.83 dB (ff_cold) and the PSRR at 1 MHz 55.2 dB at worst. The source carries about
0.85 mA, less than the 0.99 mA it drew at ff_cold before, which costs gain margin beyond the
specified 22 pF (``doc/notes/source-servo-current.md``).
