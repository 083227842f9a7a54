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

Not run yet at this commit.
