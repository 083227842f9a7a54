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
