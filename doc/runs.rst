Recorded runs
=============

Runs made outside CI, or timed, on the schematic with estimated wire loads. Each names its command
and the commit whose netlists it ran. The machine has 8 cores.

Calibration at ss_cold
----------------------

``make cal CORNER=ss_cold`` at commit ``09dfcd4``: four whole-circuit transients of 570 us
(three mismatch samples and the nominal circuit) in 56 s of wall time and 202 s of CPU time, about 50 s each.

.. list-table::
   :header-rows: 1

   * - run
     - ready_us
     - error_uv
     - idd_ma
     - final_code
   * - nominal
     - 449.9
     - 178.2
     - 1.560
     - 36
   * - samples 1 to 3
     - 449.9
     - 102.6 to 131.4
     - 1.514 to 1.601
     - 32 to 43

S_fb at ss_cold with the output at 0.35 V
-----------------------------------------

``signoff sim signoff/vilnestbuffer.toml loopgain step --corner ss_cold --at vref=0.3,0.35`` at
commit ``09dfcd4``.

.. list-table::
   :header-rows: 1

   * - VREF
     - ugb_mhz
     - pm_deg
     - gm_db
     - settle_ns
     - overshoot_pct
   * - 0.30 V
     - 28.67
     - 60.61
     - 10.37
     - 32.95
     - 6.18
   * - 0.35 V
     - 28.60
     - 60.57
     - 10.31
     - 33.15
     - 6.01

Whole CI run
------------

``.ci/run`` on a clean clone of commit ``2103d4d`` with an empty HOME, the first whole run: 4 min 6 s
of wall time and 30 min of CPU time, of which ``make test`` took 244 s and the specification check of ``signoff run`` 234 s
and its planted fault 5 s. The verdict was SIGNOFF OPEN, with the model, logic and flow rows open as
listed in ``signoff/pending``. Worst figures over the five corners:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - dc_gain
     - at least 80 dB
     - 100.64 dB
     - ff_hot
   * - unity_gain_bandwidth
     - at least 20 MHz
     - 21.25 MHz
     - ss_hot
   * - phase_margin
     - at least 45 deg
     - 58.95 deg
     - ff_cold
   * - gain_margin
     - at least 6 dB
     - 9.26 dB
     - ff_cold
   * - psrr_1mhz
     - at least 20 dB (40 dB stretch)
     - 44.42 dB
     - ss_hot
   * - settling (stretch)
     - at most 200 ns
     - 42.95 ns
     - ss_hot
   * - offset_trimmed, 20 samples a corner
     - at most 600 uV
     - 215.6 uV
     - ff_hot, sample 7
   * - offset_untrimmed (stretch), 20 samples a corner
     - at most 8000 uV
     - 6519 uV
     - ff_hot, sample 3
   * - calibration_time, 3 samples a corner
     - at most 500 us
     - 449.9 us
     - every run
   * - calibration_error, 3 samples a corner
     - at most 1000 uV
     - 253.8 uV
     - ff_hot, sample 2
   * - function_tt
     - at most 1000 uV
     - 76.1 uV
     - tt
   * - supply_current
     - at most 2.0 mA
     - 1.569 mA
     - tt

The planted fault ``cm1_half_area`` was caught by the phase_margin row at every corner, with
31.05 to 35.7 degrees.
