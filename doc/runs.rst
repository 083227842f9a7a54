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

Bandwidth, bias headroom and trim span
--------------------------------------

Schematic figures from the working tree on top of commit ``4d705a8``, with the wider first stage,
the bias tree whose IBIAS pin sits at one gate voltage, the eight to one DAC divider, and every
bench fed from the kit PMOS mirror of ``benches/ibias_source.inc``. The configuration already
carries the drawn core's layout key, so each command names ``--schematic``. The core's schematic
no longer holds its estimated wire loads, so these figures have wire loads on every block but the
core. The corners ran one at a time with ``-j 2``:

* ``signoff sim signoff/vilnestbuffer.toml loopgain psrr step openloop bias --corner CORNER --schematic -j 2``,
  27 to 35 s a corner
* ``signoff sim signoff/vilnestbuffer.toml offset --corner CORNER --schematic --samples 4 -j 2``,
  27 to 33 s a corner
* ``make rtl``, then ``signoff sim signoff/vilnestbuffer.toml calibration --corner C --schematic -j 2``
  at ss_cold (114 s) and tt (120 s)

.. list-table::
   :header-rows: 1

   * - corner
     - ugb_mhz
     - pm_deg
     - gm_db
     - gain_db
     - psrr_db
     - settle_ns
     - overshoot_pct
     - ibias_headroom_v
     - span_low_mv
     - span_high_mv
   * - tt
     - 31.66
     - 58.77
     - 9.53
     - 102.07
     - 48.47
     - 30.35
     - 8.44
     - 0.780
     - 12.10
     - 11.76
   * - ss_cold
     - 32.77
     - 59.22
     - 9.77
     - 103.63
     - 47.12
     - 29.75
     - 7.98
     - 0.599
     - 9.87
     - 9.58
   * - ss_hot
     - 24.50
     - 59.52
     - 10.20
     - 99.54
     - 44.71
     - 38.45
     - 7.90
     - 0.627
     - 13.56
     - 13.19
   * - ff_cold
     - 42.69
     - 57.47
     - 8.62
     - 104.95
     - 51.59
     - 23.35
     - 8.95
     - 0.930
     - 10.38
     - 10.08
   * - ff_hot
     - 31.73
     - 57.98
     - 9.17
     - 99.59
     - 48.67
     - 30.15
     - 8.62
     - 0.959
     - 13.79
     - 13.42

The spans are those of the nominal circuit, which the project rows judge. Over the four mismatch
samples of each corner they stayed within 0.4 mV of it, and the least was 9.36 mV (ss_cold,
towards code 63). The offset rows and the code of the nominal search:

.. list-table::
   :header-rows: 1

   * - corner
     - nominal code
     - sample codes
     - worst trimmed_uv, 4 samples
     - worst untrimmed_uv, 4 samples
   * - tt
     - 31
     - 24 to 36
     - 157.9
     - 3086
   * - ss_cold
     - 37
     - 27 to 43
     - 121.0
     - 3217
   * - ss_hot
     - 31
     - 25 to 35
     - 213.1
     - 2724
   * - ff_cold
     - 32
     - 22 to 37
     - 40.5
     - 3192
   * - ff_hot
     - 26
     - 20 to 30
     - 229.4
     - 4927

Calibration of the whole circuit, nominal and three mismatch samples:

.. list-table::
   :header-rows: 1

   * - corner
     - ready_us
     - error_uv, nominal
     - worst error_uv, samples
     - idd_ma, nominal
     - idd_ma, samples
     - final codes
   * - ss_cold
     - 449.9
     - 36.2
     - 77.3
     - 1.728
     - 1.754 to 1.818
     - 37, and 30 to 38
   * - tt
     - 449.9
     - 21.6
     - 211.2
     - 1.748
     - 1.768 to 1.828
     - 31, and 26 to 32

Every locked row and project row that these benches feed was met. The supply current includes
the 10 uA that the bench's mirror diode draws from VDD. Calibration at ss_hot, ff_cold and
ff_hot, the whole ``signoff run`` and the extracted core were not run here.

Crossings
---------

``make crossings JOBS=3`` on commit ``2ce9dc6`` with the working tree's ``Makefile`` (which gained
the ``JOBS`` setting), with the drawn core extracted by the sign-off command and the other blocks
as schematics. It ran the loopgain, psrr, step, bias, offset (3 mismatch samples) and nominal
calibration benches at four corners of ``benches/crossings.toml``, one bench at a time, from 01:13
to 01:29 UTC beside the yield run below. Each row is in ``doc/crossings.md``, and every row was met
at every crossing. The worst of each:

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - crossing
   * - unity-gain bandwidth
     - 25.83 MHz
     - ff_hot_wcs
   * - phase margin
     - 57.25 deg
     - ff_hot_1v08
   * - gain margin
     - 8.62 dB
     - ss_cold_bcs
   * - PSRR at 1 MHz
     - 46.53 dB
     - ff_hot_1v08
   * - settling to 0.1%
     - 39.15 ns
     - ff_hot_1v08
   * - IBIAS headroom
     - 0.599 V
     - ss_cold_bcs
   * - trim span, towards code 63
     - 9.58 mV
     - ss_cold_bcs
   * - offset after trim, 3 samples
     - 220.0 uV
     - ff_hot_1v08
   * - offset before trim, 3 samples
     - 4562 uV
     - ff_hot_wcs
   * - output error after calibration, nominal
     - 140.3 uV
     - ss_cold_1v32
   * - supply current while regulating, nominal
     - 1.760 mA
     - ss_cold_1v32

Calibration was done at 449.9 us at every crossing, with final codes 26 to 37. The offset samples
reached codes 21 to 40. No block stopped working, so no crossing needed a repair or a row of its
own.

Mismatch yield
--------------

``make yield JOBS=5`` on commit ``2ce9dc6`` with the working tree's ``Makefile`` ran the offset
bench with 300 mismatch samples at ss_cold (01:13 to 01:36 UTC) and ff_hot (01:36 to 01:57 UTC),
with the drawn core extracted and the other blocks as schematics. The sign-off command's default
seed drew the samples. ``doc/yield.md`` holds the record:

.. list-table::
   :header-rows: 1

   * - corner
     - worst trimmed offset
     - untrimmed mean
     - untrimmed sigma
     - worst untrimmed
     - final codes
     - least span
   * - ss_cold
     - 170.5 uV
     - 1584 uV
     - 1826 uV
     - 7294 uV
     - 21 to 56
     - 8.81 mV (towards code 63)
   * - ff_hot
     - 238.1 uV
     - -2443 uV
     - 1735 uV
     - 6775 uV
     - 16 to 39
     - 12.63 mV (towards code 63)

Every sample met the offset row after trim (at most 600 uV) and the reported row before trim (at
most 8000 uV). The systematic offset still moves by about 4 mV from ss_cold to ff_hot, but the
final codes now keep at least 7 codes from either end of the span, where the run before the
centring reached codes 58 and 13.

First whole CI run with the drawn core
--------------------------------------

``.ci/run`` on a clean clone of commit ``b4666e1`` with an empty HOME ran green, and
``make test`` took 638 s. It built the layout from source, ran the rule script (no LU.b or
wide-metal violation) and pytest, and ran ``signoff run`` on both configurations. The core's
configuration ended ``SIGNOFF PASS ngcc_amp`` with zero DRC errors, an LVS match, the core row met
at every corner (24.43 MHz at ss_hot to 42.55 MHz) and the planted layout fault
``gm1_drains_swapped`` caught by LVS. Antenna rules were not run. The buffer's configuration ended
``SIGNOFF OPEN`` with every row of the circuit met on the extracted core at the five corners, the
fault ``cm1_half_area`` caught, and the model, logic and flow rows open as listed in
``signoff/pending``. The README's results table comes from this run. ``make cal CORNER=tt`` was run
again on the same commit to redraw ``doc/calibration_tt.png`` (1 min 40 s).

Model bench at every corner
---------------------------

``signoff sim signoff/vilnestbuffer.toml model`` at each corner, one corner at a time, with the
extracted core, on the files of commit ``92e86bc`` (``make model CORNER=tt`` for tt). The bench
time is the command's own, of which ngspice took about 14 s and Icarus about 3 s at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - ugb_error_pct
     - core / model UGB (MHz)
     - fit_error_pct
     - trim_residual_uv
     - cal_time_us
     - bench time (s)
   * - tt
     - 0.51
     - 31.55 / 31.39
     - 1.08
     - 198.4
     - 449.9
     - 17.2
   * - ss_cold
     - 0.45
     - 32.66 / 32.52
     - 0.81
     - 160.6
     - 449.9
     - 15.6
   * - ss_hot
     - 0.25
     - 24.42 / 24.36
     - 0.89
     - 223.0
     - 449.9
     - 14.8
   * - ff_cold
     - 0.83
     - 42.54 / 42.18
     - 1.27
     - 169.7
     - 449.9
     - 19.8
   * - ff_hot
     - 0.42
     - 31.62 / 31.48
     - 1.56
     - 230.7
     - 449.9
     - 17.6

With ``tests/faults/trim_bit4_double.patch`` applied to a copy, the bench at tt printed
``trim_residual_uv = 6225.7`` against 198.4 clean. With ``tests/faults/sar_search_ends_early.patch``
applied to a copy, ``tools/logic_bench.py`` counted 32 failures in 64 calibrations, every one a
code one step from the nearest, with a worst residual of 495.6 uV. The clean logic bench took
28 s, two shards of 32 calibrations on two cores.

Whole CI run with the model, logic and flow
-------------------------------------------

``.ci/run`` on a clean clone of commit ``92e86bc`` with an empty HOME ran green, and ``make test``
took 733 s. Both configurations ended ``SIGNOFF PASS``, and ``signoff/pending`` was empty. The
buffer's 21 specification items took 598 s, and its three planted faults 49 s: ``cm1_half_area``
failed the phase margin, ``trim_bit4_double`` failed the trim residual at every corner, and
``sar_search_ends_early`` failed the logic bench. The core's configuration passed as before, with
``gm1_drains_swapped`` caught by LVS. pytest ran 195 tests. The README's results table, the
datasheet's characteristics and its plots come from this run, and ``make noise`` on the same commit
gave the noise estimate. The 300-sample offset histograms come from the ``make yield`` run on commit
``2ce9dc6`` (section Mismatch yield). Since that commit no netlist or offset bench has changed,
and the layout script changed only in where it reads its sizes, with an identical GDS.

Calibration at ss_cold after a power-down
-----------------------------------------

``make cal CORNER=ss_cold`` at commit ``6813e6f``, with the core extracted and the other blocks as
schematics. Each transient starts with EN low, whose operating point is the power-down state, and
EN rises at 120.1 us, 0.1 us after a CLK edge, so every calibration follows 120 us of power-down.
The four transients of 670 us (three mismatch samples and the nominal circuit) took 86 s of wall
time, while ``make crossings`` ran beside them on four cores.

.. list-table::
   :header-rows: 1

   * - run
     - ready_us
     - error_uv
     - idd_ma
     - final_code
   * - nominal
     - 449.9
     - 37.2
     - 1.611
     - 37
   * - sample 1
     - 449.9
     - 119.0
     - 1.597
     - 28
   * - sample 2
     - 449.9
     - 87.0
     - 1.567
     - 33
   * - sample 3
     - 449.9
     - 7.8
     - 1.676
     - 22

Load range beyond 22 pF
-----------------------

``signoff sim signoff/vilnestbuffer.toml loopgain --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
cload=33p,47p,100p`` at commit ``6813e6f``, with the core extracted. The rows hold the follower at 0
and 22 pF, and these loads lie beyond them. The gain margin is the least over the -180 degree
crossings.

.. list-table::
   :header-rows: 1

   * - load
     - least gain margin
     - where
     - 0 dB crossings
     - least phase margin
   * - 33 pF
     - 6.02 dB
     - ff_cold
     - 1 at every corner
     - 56.1 deg
   * - 47 pF
     - 3.47 dB
     - ff_cold
     - 1 at every corner
     - 55.5 deg
   * - 100 pF
     - -10.89 dB
     - ff_cold
     - 3 at every corner
     - 22.6 deg

At 100 pF the gain margin is negative at every corner (-2.97 dB at ss_hot at best), so the
follower is not stable there. The datasheet gives 0 to 22 pF as the load range.

Whole CI run with the driven output and power-down
--------------------------------------------------

``.ci/run`` on a clean clone of commit ``658fb17`` with an empty HOME ran green in 11 min 8 s of
wall time and 72 min of CPU time, and ``make test`` took 666 s. Both configurations ended
``SIGNOFF PASS``. ``signoff/pending`` held the two items of the buffer in use and of the drawn
blocks that are not built yet (``held_offset`` and ``drawn_blocks``). The buffer's 26
specification items took 522 s, and its three planted faults 56 s: ``cm1_half_area`` failed the
phase margin at every corner (27.6 to 32.0 degrees), ``trim_bit4_double`` failed the trim residual
at every corner (5068 to 7124 uV), and ``sar_search_ends_early`` failed the logic bench with 32
failures. The core's configuration passed with zero DRC errors, an LVS match, the core's
bandwidth at least 24.4 MHz (ss_hot) against its 20 MHz row and the project's 22 MHz row, and
``gm1_drains_swapped`` caught by LVS. pytest ran 218 tests. The README's results table, the
datasheet's characteristics and its loop-gain, PSRR, step and start-up plots come from this run,
and ``make noise`` on the same commit gave the noise estimate.

Crossings with the driven output
--------------------------------

``make crossings JOBS=4`` first ran on commit ``6813e6f`` (14 min 27 s). It ran loopgain (10 pF,
and 0 and 22 pF for the load rows), psrr, step (10 and 22 pF), bias, powerdown, offset with three
mismatch samples and one nominal calibration at each of the four crossings. Three items were not
met:

- At ss_cold_1v32 the offset bench found no operating point for the closed loop at code 0, so
  both trim-span rows were not measured there (``doc/notes/offset-operating-point-extracted.md``).
- At ss_cold_1v32 the power-down figure, 0.00069 uA, was refused by the sign-off command as a
  figure that seemed to lack its unit's prefix. The bench now declares it as printed.
- At ff_hot_wcs the supply current while regulating was 1.94 mA, over the project's 1.9 mA row,
  which bounds the typical corner only. The driven source's current follows the supply, because its
  replica diode's drain sits at its own gate voltage while the source's drain sits at VDD less
  0.3 V, so the source carries more at 1.32 V. It stays below the specification's 2.0 mA.

``make crossings JOBS=6`` on commit ``658fb17``, after both fixes, took 16 min 8 s, and
``doc/crossings.md`` holds its record. Every row was met at every crossing except the project's
1.9 mA budget at ff_hot_wcs (1.94 mA, as above), which is a typical-corner row. The least gain
margin at 22 pF was 6.69 dB at ss_cold_bcs (slow transistors with best-case capacitors), the least
phase margin 56.2 degrees there, and every crossing had one 0 dB crossing at 0 and 22 pF. The
power-down current was at most 1.49 uA (ff_hot_wcs), and the nominal calibration left at most
140.2 uV of error (ss_cold_1v32).

``.ci/run`` on a clean clone of commit ``55c3475``, which adds the documents and the
characteristics generator's wording for rows at one load to ``658fb17``, with an empty HOME ran
green in 13 min 43 s of wall time, and ``make test`` took 821 s. Both configurations ended
``SIGNOFF PASS``, with the buffer's 26 specification items in 662 s and its three planted faults
caught in 52 s. pytest ran 218 tests.

Calibration held over temperature
---------------------------------

The offset bench holds the final code of each sample, sweeps the temperature to -40 and 85 C with
``dc temp`` and prints ``held_offset_uv``, the larger magnitude of OUT less VREF at the two ends.
It also prints the trim span at both ends and its change, ``span_drift_pct``. Every run below has
the core extracted. The attempts were run as
``signoff sim signoff/vilnestbuffer.toml offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 20``,
100 samples and 5 nominal runs, except where a corner is named.

.. list-table::
   :header-rows: 1

   * - attempt
     - commit
     - worst held offset
     - samples over 1000 uV
     - span change, -40 to 85 C
   * - before (nominal, tt)
     - ``24b450e``
     - 991 uV
     - not run
     - +34.4 %
   * - 1: stage-2 input at the first-stage diode's length and finger width
     - ``6664050``
     - 1705 uV (ff_cold sample 10)
     - 17 (7 at ss_cold, 5 at ff_cold, 3 at ff_hot, 2 at ss_hot)
     - +31.0 to +39.4 %
   * - 2: attempt 1 and the DAC unit current from a replica of the input pair
     - ``be2bb3a``
     - 809 uV (ss_hot sample 4)
     - none
     - -0.3 to +3.6 %

Attempt 1 left the systematic drift at the neutral code at +0.5, +1.7 and -0.6 uV/C at tt, ss_cold
and ff_hot (-16.4 uV/C before), with 97 and 43 uV at -40 and 85 C at tt without mismatch
(``doc/notes/stage2-input-current-density.md``). The samples' held error then followed their
correction, because the step still rose by a third over the range. The worst held offset by corner
was 719 uV (tt), 1578 uV (ss_cold), 1255 uV (ss_hot), 1705 uV (ff_cold) and 1164 uV (ff_hot).

The DAC reference went through these trials, each at tt without mismatch unless a corner is named,
before attempt 2. The figure is ``span_drift_pct``.

.. list-table::
   :header-rows: 1

   * - trial
     - span change
   * - replica pair, the difference current into a diode at X, 16 units
     - +6.1 % (spans 8.6 and 8.3 mV, too narrow)
   * - the same with 12 units
     - +6.1 % (tt), +7.1 % (ss_cold, ss_hot), +5.1 % (ff_cold, ff_hot)
   * - the difference sink in 2 um fingers
     - +5.6 %
   * - flipped followers 1/2 um on the replica drains, gates on TR
     - +4.9 %
   * - flipped followers 0.5/4 um, loads at 8 um length
     - +9.1 %
   * - flipped followers with gates on VBN
     - +2.0 to +2.9 %, with X at 0.10 to 0.15 V and its loads near triode
   * - weak followers on TR, difference sink 2/8 um
     - +5.1 % (tt), +4.1 % (ss_cold), +7.8 % (ff_hot)
   * - final: 8/2 um followers, difference sink 1/8 um, 23 units
     - +1.38 % (tt), +1.62 % (ss_cold, ss_hot), +1.42 % (ff_cold, ff_hot)

The failures are in ``doc/notes/dac-reference-unit-count.md``,
``doc/notes/replica-drain-voltage.md``, ``doc/notes/replica-follower-saturation.md`` and
``doc/notes/replica-follower-margin.md``. With the final reference the step changes by +0.40 %
(tt), +0.56 % (ss_cold) and +0.48 % (ff_cold) from 1.08 to 1.32 V, where it changed by 3.6 % at
ss_cold before.

Crossings with the stage-2 match and the DAC reference
-------------------------------------------------------

``make crossings JOBS=3`` on commit ``ee8a672``, which holds the circuits of ``3603ae7``, took
26 min beside the yield run below. It ran loopgain (10 pF, and 0 and 22 pF for the load rows),
psrr, step (10 and 22 pF), bias, powerdown, offset with three mismatch samples and one nominal
calibration at each of the four crossings. The bench ``dacref`` joined the list after that run, and
ran on its own at the four crossings with the same command, before ``tools/runs.py crossings``
wrote ``doc/crossings.md`` over all the runs. These items were not met:

- The project's 1.9 mA budget, a typical-corner row, drew 1.933 mA at ss_cold_1v32 and 2.040 mA
  at ff_hot_wcs (1.94 mA on ``658fb17``). At ff_hot_wcs the specification's 2.0 mA, also a
  typical-corner row, is passed as well. Stage 2 at 110 uA and the DAC reference added about
  0.1 mA, and the driven source's current still follows the supply.
- The stretch rows for settling read 204.5 ns at ff_hot_1v08 and 240.5 ns at ff_hot_wcs, for the
  reason in ``doc/notes/trim-correction-follows-vref.md``.

Every other row was met. The held offset was at most 569.5 uV (ss_cold_bcs, three samples), the
change of the trim span from -40 to 85 C at most +1.81 %, the least gain margin at 22 pF 6.51 dB
(ss_cold_bcs), the least phase margin 53.7 degrees (ff_hot_1v08, 22 pF), and VBD settled within
1.9 us of EN at every crossing.

Mismatch yield with the held offset
-----------------------------------

``make yield JOBS=4`` ran 300 mismatch samples at ss_cold and 300 at ff_hot, the two corners side
by side, on commit ``ee8a672`` (the circuits of ``3603ae7``) with the recipe that ``6544e0b``
commits. It took 61 min of wall time, the first 26 min beside ``make crossings``.
``doc/yield.md`` holds its record. Every sample met the specification's 600 uV after
trim (190.5 uV worst at ss_cold, 210.1 uV at ff_hot), and every sample met the project's 1000 uV on
the offset held at -40 and 85 C: 970.6 uV worst at ss_cold (sample 160) and 745.5 uV at ff_hot
(sample 296). At ss_cold the held offsets centre near +300 uV, because the part is calibrated at
-40 C and the residual drift of the systematic offset and of the step adds up by 85 C, so the worst
of 300 samples lies 3 % under the bound.

Whole CI run with the stage-2 match and the DAC reference
----------------------------------------------------------

``.ci/run`` on a clean clone of commit ``c1e93c3``, with shared/ beside it, an empty HOME and
``CI=true``, ran green in about 16 min of wall time, and ``make test`` took 898 s. Both
configurations ended ``SIGNOFF PASS``. The buffer's 29 specification items took 771 s and its three
planted faults 52 s, and pytest ran 221 tests. ``signoff/pending`` held the drawn blocks, the
supply budget away from tt and the settling stretch rows. Every figure of the buffer's table was
the same as in ``signoff run signoff/vilnestbuffer.toml`` on ``3603ae7``, whose circuits it holds.

The same run on a clean clone of ``a2155bb``, which adds documents only, was green as well:
``make test`` took 828 s, the specification items 709 s and the planted faults 48 s, and pytest
ran 221 tests.

Calibration held over the supply
--------------------------------

The offset bench holds the final code of each sample and sweeps the supply to 1.08 and 1.32 V with
``dc``, printing ``held_supply_uv`` (the larger magnitude of OUT less VREF at the two ends) and
``supply_shift_uv`` (the largest move from the calibration supply). At tt it also runs the search
at 1.08 and at 1.32 V and reads each code at the other end. The trim span at both supply ends gives
``span_supply_pct``. The figure below is the move of OUT less VREF from 1.08 to 1.32 V at code 32
without mismatch, from a scratch deck that sweeps the supply and prints the stage currents and
node voltages (not committed). The core's extraction holds capacitance only, so these DC figures
equal those of the extracted core. The row before the attempts is the bench's ``supply_shift_uv``
on the circuits of ``8bf4a57``, core extracted.

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - before (``supply_shift_uv``)
     - 608 uV
     - 611 uV
     - 722 uV
     - 524 uV
     - 634 uV
   * - 1: cascode 24/1 um on XM6, gate from a 0.5/6 um diode at 2.5 uA
     - -342 uV
     - -365 uV
     - -437 uV
     - -287 uV
     - -353 uV
   * - 2: cascode 24/0.3 um and the tail servo, tail near 51 uA
     - -213 uV
     - -237 uV
     - -253 uV
     - -184 uV
     - -221 uV
   * - 3: attempt 2 with the stage-2 mirror at 21.6/0.4 um
     - -175 uV
     - -191 uV
     - -209 uV
     - -150 uV
     - -182 uV
   * - kept: attempt 2 with the tail near 48 uA
     - -198 uV
     - -216 uV
     - -189 uV
     - -178 uV
     - -212 uV

Attempt 1 first left XM6's drain at 0.10 to 0.14 V, in triode, with a shorter diode
(``doc/notes/stage2-cascode-gate.md``). The servo of attempt 2 first ran with its amplifier steered
to one side (``doc/notes/tail-servo-balance.md``) and jolted VBP on a step of VREF
(``doc/notes/tail-servo-vref-step.md``). Attempt 3 met the 200 uV stretch row at four corners, but
its longer mirror left 5.63 dB of gain margin at 22 pF at the crossing ss_cold_bcs, against the
6 dB row, and was given up (``doc/notes/stage2-cascode-margin.md``). The kept circuit's tail near
48 uA brings that crossing back above 6 dB and lets the tail fall slightly with the supply at
ss_hot, which offsets part of the mirror ratio term there.

What the fixes leave is the stage-2 mirror ratio. The drain of XM7 sits at P2 and that of XM8 at
V02, so only XM8's voltage follows VDD, and XM6's current falls by 2.7 to 3.9 % from 1.08 to
1.32 V. The first-stage tail moves by -0.5 to +1.3 %, of which up to 0.8 % is the testbench's
IBIAS source, a PMOS mirror from VDD. The trim step moves by +0.07 to +0.53 %, and D6 by 11 to
17 mV.

In the run of the kept circuit (``signoff run signoff/vilnestbuffer.toml`` on ``3474e7d``) every
sample met ``held_supply`` at every corner, with 391 uV at worst (ss_hot), and the bench's
``supply_shift_uv`` read 201 uV (tt), 222 uV (ss_cold), 188 uV (ss_hot), 180 uV (ff_cold) and 213 uV
(ff_hot). The stretch row stays open at three corners in ``signoff/pending`` with this figure.

Crossings with the stage-2 cascode and the tail servo
------------------------------------------------------

``make crossings JOBS=3`` on commit ``6fb02af`` (the circuits of ``3474e7d``) took 19 min beside
the sign-off run above. It ran loopgain (10 pF, and 0 and 22 pF for the load rows), psrr, step (10
and 22 pF), bias, dacref, powerdown, offset with three mismatch samples and one nominal calibration
at each of the four crossings, and ``doc/crossings.md`` holds its record. These items were not met:

- The project's 1.9 mA budget, a typical-corner row, drew 1.931 mA at ss_cold_1v32 and 2.036 mA
  at ff_hot_wcs, where the specification's 2.0 mA, also a typical-corner row, is passed as well.
- The stretch row on the supply move read 213.8 uV (ff_hot_1v08), 212.9 uV (ff_hot_wcs),
  219.8 uV (ss_cold_1v32) and 221.4 uV (ss_cold_bcs).

Every other row was met. The least gain margin at 22 pF was 6.46 dB (ss_cold_bcs, 6.51 dB
before), the held offset at 1.08 and 1.32 V at most 332.9 uV (ff_hot_wcs), the held offset at -40
and 85 C at most 566.9 uV (ss_cold_1v32), and the settling rows, missed at ff_hot_1v08 and
ff_hot_wcs before, read 131 to 172 ns.

The core's own configuration, ``signoff run signoff/ngcc_amp.toml -j 2`` on ``6fb02af``, ended
``SIGNOFF PASS`` with zero DRC errors, an LVS match with the new port VBC, and 23.8 MHz at ss_hot
(41.0 MHz at ff_cold) for the core alone. The same command on ``2f00d00`` had failed DRC, because
the cascode row then sat right under the P2 hold and the Gm2 input, a placement made for the
0.4 um mirror.

Whole CI run with the stage-2 cascode and the tail servo
---------------------------------------------------------

``.ci/run`` on a clean clone of commit ``cff5f76``, with shared/ beside it, an empty HOME and
``CI=true``, ran green in 17 min of wall time, and ``make test`` took 1025 s. Both configurations
ended ``SIGNOFF PASS``. The buffer's 32 specification items took 903 s and its three planted
faults 48 s, and pytest ran 221 tests. ``signoff/pending`` held the drawn blocks, the supply budget
away from tt, the settling stretch rows and the supply move's stretch row. The buffer's table of
figures was the same as in ``signoff run signoff/vilnestbuffer.toml`` on ``3474e7d``, whose
circuits it holds.

Output branch current held at every corner
------------------------------------------

The driven source XM17 took its current from the diode XM23, whose drain sits at its own gate
while the source's drain sits at OUT, so the source carried 733 uA at ss_cold and 1104 uA at
ff_cold, and the buffer drew 1.72 to 2.09 mA over the corners. A servo now holds it. The replica
finger XMsr, one of the source's 32 fingers, has its drain DR held at INP, which is VREF in the
buffer, and must carry the current of XMsk, a copy of IBIAS on VBN. A PMOS pair compares DR with
INP and drives XMsg, which adds to the diode's current, so PG moves until the replica and with it
the source carry 32 times XMsk's current. The diode stays and XM24 keeps 5 uA in it, so PG conducts
from EN rising and the loop cannot rest at zero current. SO, DR and the pair's tail SV are held at
VSS while EN is low.

The sizes were chosen with an operating-point deck of the regulating follower across the supply
and the benches ``loopgain`` (0, 10 and 22 pF) and ``psrr``, on the schematics at the five corners.
The least gain margin at 22 pF on the schematics was 7.66 dB (ff_cold) before the servo.

- XMsk in five 1 um fingers (24 uA) with the full-width diode: the source carried 646 to 779 uA
  and the buffer drew 1.65 to 1.75 mA, flat over the supply, but the gain margin at 22 pF fell to
  5.92 dB at ff_cold, under the 6 dB row (``doc/notes/source-servo-current.md``).
- The same with XM23 halved to 2.3 um and a 5 uA floor: 6.07 dB.
- XMsk in three 2 um fingers (28 to 29 uA): 880 to 938 uA, 6.78 dB, but 1.926 mA at ff_cold, over
  the 1.9 mA budget.
- Kept, XMsk in two 2.7 um fingers (26.5 to 27.1 uA) with the half-width diode: 845 to 865 uA,
  1.828 to 1.863 mA, and 6.86 dB at ff_cold.

The servo's loop was measured on a scratch copy of the core with a 0 V source between SO and the
gate of XMsg, which is not committed. On the kept sizes the loop gain at DC was 38 to 43 dB, it
crossed unity at 2.5 MHz (ss_hot) to 4.5 MHz (ff_cold) with 61 to 69 degrees of phase margin, and
its gain margin was 27 to 32 dB. The start-up row ``source_servo_start`` reads PG's settling into
a 1 mV band after EN in the ``dacref`` testbench.

The first ``powerdown`` run with the servo hung at ff_cold, because SV floated with EN low
(``doc/notes/source-servo-off-state.md``). XM36 holds it at VSS.

In ``signoff run signoff/vilnestbuffer.toml`` on ``acc0ade`` (20 min 45 s, ``SIGNOFF PASS``, 33 of 33
items) the project's budget row, now judged at every corner, read 1.845 mA at tt, 1.830 mA at
ss_hot and 1.863 mA at ff_cold, and PG settled within 0.47 to 0.96 us of EN. The least gain margin
at 22 pF was 6.83 dB (ff_cold, 7.62 dB before), the least phase margin at 0 and 22 pF 56.2
degrees, the PSRR at 1 MHz 55.2 dB at worst as before, and the bandwidth 23.8 MHz at ss_hot as
before. The settling rows are now met at ff_hot (159.9 ns, 225.7 ns before) and still missed at
ss_hot (225.6 ns). The supply move reads 181 to 223 uV as before. The held offset at -40 and 85 C
reads 784 uV at worst (ss_cold, 708 uV before), because the servo's devices take part in the
mismatch draw and the samples differ.

``make regulation`` on ``acc0ade`` gave 1.809 to 1.843 mA at the VDD pin alone over the corners,
moving by at most 1.1 uA from 1.08 to 1.32 V, line regulation of -747 to -908 uV/V and load
regulation of 7.1 to 15.0 uV/mA (datasheet, section Regulation). ``make noise`` on ``acc0ade`` gave
the same figures as on ``3474e7d``.

The model bench first failed at tt with a pole in the right half-plane. With five nodes the fit
took PG's conductance from 1 to 100 kHz, where the servo's loop raises it, and PG's capacitance
from 3 to 60 MHz, where the servo has little gain left, so the two described different nodes.
The servo's output SO is now a sixth node of the model, with two stages, the replica and servo
amplifier from PG to SO and XMsg from SO to PG, and the test current into SO holds the servo open
in the admittance fit. The model's unity-gain frequency then agreed with the extracted core's
within 2.29 to 3.14 % over the corners.

Crossings with the output current servo
---------------------------------------

``make crossings JOBS=3`` on commit ``acc0ade`` took 23 min, beside the yield run below. It ran the
same benches as before at the four crossings, and ``doc/crossings.md`` holds its record. The
project's 1.9 mA budget, which had drawn 1.931 mA at ss_cold_1v32 and 2.036 mA at ff_hot_wcs, read
1.841 mA (ff_hot_1v08), 1.842 mA (ff_hot_wcs), 1.848 mA (ss_cold_1v32) and 1.848 mA (ss_cold_bcs).
PG settled within 0.53 to 0.82 us of EN. The least gain margin at 22 pF was 6.92 dB (ss_cold_bcs,
6.46 dB before), the least phase margin 55.4 degrees, the PSRR at 1 MHz at least 55.7 dB, the held
offset at -40 and 85 C at most 782.7 uV and at 1.08 and 1.32 V at most 351.4 uV, and the settling
rows read 129 to 172 ns. Only the stretch row on the supply move was missed, with 214.8 to
223.0 uV, as before.

Mismatch yield with the output current servo
--------------------------------------------

``make yield JOBS=3`` ran 300 mismatch samples at ss_cold and 300 at ff_hot on commit ``acc0ade``,
the two corners side by side, the first 23 min beside ``make crossings``. It took 98 min of wall
time. ``doc/yield.md`` holds its record, now with the held offset over the supply as well, which
``tools/runs.py`` adds from the same logs. Every sample met the specification's 600 uV after trim
(206.2 uV worst at ss_cold, 191.2 uV at ff_hot), the project's 1000 uV on the offset held at -40
and 85 C, and the project's 600 uV on the offset held at 1.08 and 1.32 V (420.4 uV at ss_cold and
419.1 uV at ff_hot). The held offset over temperature reached 989.9 uV at ss_cold (sample 139),
1 % under its bound, against 970.6 uV in the run on ``3603ae7``, and 841.2 uV at ff_hot against
745.5 uV. Since that run the untrimmed mean has moved from 875 to 1470 uV at ss_cold and from
-86 to 1128 uV at ff_hot, the systematic offset at mid-code that the stage-2 cascode added, and
the final codes now reach 55.

Step testbench to the steady state
----------------------------------

The step testbench now runs 4 us past the step at a 0.5 ns time step, and the measure takes the
final value from the last microsecond (``doc/notes/step-final-value.md``). ``signoff run
signoff/vilnestbuffer.toml`` on ``e1bd884`` ended ``SIGNOFF PASS`` in 34 min of wall time beside
``make crossings``, with 33 of 33 items in 1802 s and three planted faults in 141 s. Its
characteristics table differed from the run on ``acc0ade`` only in the two settling rows.

.. list-table::
   :header-rows: 1

   * - load
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 10 pF, ns
     - 146.35
     - 129.86
     - 242.34
     - 135.37
     - 244.79
   * - 22 pF, ns
     - 146.35
     - 129.37
     - 242.34
     - 135.37
     - 245.29

The last microsecond of each record moved by at most 0.006 uV, against the 1 uV that the measure
allows. ``make crossings JOBS=3`` on ``e1bd884`` took 36 min beside that run, and
``doc/crossings.md`` holds its record. It differed from the run on ``acc0ade`` only in the settling
rows, which read 129.9 to 180.5 ns at the four crossings (128.4 to 172.1 ns before) and are met.

Tail servo's filter on sg13_lv MOS
----------------------------------

The tail servo's filter resistor was rhigh, outside the devices the buffer may use. It is now a
PMOS in triode, with a hold on the filter node while EN is low
(``doc/notes/servo-filter-resistor.md``, which also gives the rsil attempt and the lengths
tried). The servo's loop was broken at the gate of XMoa, the pair's TS side, with a 1 V AC source
in scratch copies of the step testbench's decks of the sign-off run below and of ``signoff sim
benches/crossings.toml step`` on the same circuits, and ``tools/measure.py loopgain`` read the
margins. The copies are not committed.

.. list-table::
   :header-rows: 1

   * - corner
     - unity gain
     - phase margin
     - gain margin
   * - tt
     - 7.93 MHz
     - 55.8 deg
     - 31.6 dB
   * - ss_cold
     - 7.87 MHz
     - 61.4 deg
     - 32.8 dB
   * - ss_hot
     - 3.41 MHz
     - 87.1 deg
     - no -180 degree crossing below 10 GHz
   * - ff_cold
     - 11.29 MHz
     - 45.8 deg
     - 28.6 dB
   * - ff_hot
     - 7.97 MHz
     - 52.5 deg
     - 31.1 dB
   * - four crossings
     - 6.96 to 9.07 MHz
     - 54.8 to 58.6 deg
     - 31.4 to 32.6 dB

The loop gain at DC is 11.5 (ss_hot) to 24.3 dB (ff_cold). With rhigh the same break gave 45.2
degrees at ff_cold. At the fast hot corners the hold's leakage sets TF about 1 mV below TR, far
under the servo pair's own mismatch.

``signoff run signoff/vilnestbuffer.toml`` on ``52a9ad9`` ended ``SIGNOFF PASS`` in 30 min beside
``make crossings``, with 33 of 33 items in 1578 s and the three planted faults in 105 s, caught
by the same figures as before. Against the run on ``acc0ade``, the PSRR moved by at most 0.06 dB
(ss_hot), the bandwidth by 0.01 MHz and the supply move by 0.4 uV, and the margins, supply
current, power-down current and trim spans read the same. The new devices take part in
the kit's mismatch draw, which goes in instance order, so every mismatch sample is another one: the
worst offset after trim reads 179.4 uV (ss_cold), the held offset at -40 and 85 C 679.6 uV
(ss_cold) and at 1.08 and 1.32 V 398.3 uV (ff_hot). VBP now settles within 0.39 to 0.64 us of EN
(0.27 to 0.31 us before), and the step settles in 119.4 to 167.3 ns at four corners and 272.8 ns
at ss_hot, with 10 and 22 pF.

``make crossings JOBS=3`` on ``52a9ad9`` took 27 min beside that run, and ``doc/crossings.md``
holds its record. Every row was met but the supply move's stretch row, as before. The step settled
in 121.4 to 194.4 ns and the least gain margin at 22 pF was 6.92 dB (ss_cold_bcs). ``make noise``
and ``make regulation`` on ``52a9ad9`` gave the same noise figures, and line regulation within
3 uV/V of the run on ``acc0ade``. The tt header of the model was copied from that run's model bench
and differs from the old one in the eighth digit.

Whole CI run with the output current servo
------------------------------------------

``.ci/run`` on a clean clone of commit ``c7492de``, with shared/ beside it, an empty HOME and
``CI=true``, ran green in 28 min of wall time beside the last 27 min of the yield run, and
``make test`` took 1706 s. Both configurations ended ``SIGNOFF PASS``. The buffer's 33
specification items took 1492 s and its three planted faults 118 s, and pytest ran 245 tests.
``signoff/pending`` held the drawn blocks, the settling stretch rows and the supply move's stretch
row. The buffer's table of figures was the same as in ``signoff run signoff/vilnestbuffer.toml``
on ``acc0ade``, whose circuits it holds.
