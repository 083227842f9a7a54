# vilnestbuffer datasheet

vilnestbuffer is a self-calibrating 0.3 V reference buffer on IHP SG13G2. It drives 10 kOhm in
parallel with 10 pF from a single 1.08 to 1.32 V supply over -40 to 85 C. The amplifier is a
four-stage nested Gm-C (NGCC) design whose feedforward stages cancel the numerator zeros, so the
loop of the unity-gain follower is all-pole with a unity-gain bandwidth above 20 MHz. At power-up a
6-bit SAR search trims the input offset through a binary current DAC into the first-stage loads.
During the search the amplifier runs open loop with its inputs shorted and an inverter pair reads
its output as a comparator. The code is held as logic, so no clock runs and nothing is stored on a
capacitor after calibration.

The IP consists of the analog top level (`spice/vilnestbuffer.spice`) and the SAR logic
(`rtl/sar_logic.sv`). The NGCC core is drawn, 175.0 um by 79.7 um (0.0139 mm2), and every
transistor-level figure below was simulated on its capacitance extraction. The bias tree, trim DAC, calibration switch and
output detector are schematics with estimated wire loads.

## Block diagram

```
 VREF ──┬──────────────────► INP ┌──────────────────────────┐
        │                        │ ngcc_amp                 │
        │   cal_switch           │ Gm1..Gm4, Gmf1..Gmf3     ├──┬── OUT ── 10k || 10p
        └── S_short (CAL) ─────► INN   Cm1..Cm3 (2 pF)      │  │
            S_fb (CAL low) ◄─────┤                          │  │
                                 └──▲──────▲───────▲────────┘  │
 IBIAS ── bias_tree ── VBP, VBN, VBC┘      │ N1A, N1B          │
                       VBD ─── trim_dac ───┘                   │
                                 ▲ T0..T5, CAL                 │
 CLK, EN ──► sar_logic ──────────┘      CMP ◄── out_detector ◄─┘
```

| block | function |
|---|---|
| bias_tree | Takes IBIAS and makes the source, sink, cascode and DAC references VBP, VBN, VBC and VBD. A servo sets VBP so that a replica finger of the first-stage tail, its drain at the tail's voltage, carries a copy of IBIAS, so the tail currents hold over the supply. VBC is a VSS-referred diode voltage. VBD follows a replica of the input pair driven by a fixed fraction of VREF, which it loads with gates only, so the trim step holds over temperature and supply. EN low turns it off. |
| ngcc_amp | Four gain stages Gm1 to Gm4, feedforward stages Gmf1 to Gmf3 and three 2 pF Miller capacitors. An NMOS cascode on VBC holds the drain of the Gm2 input while VDD moves. The output source is driven from V03 through a 1.35 pF level-shift capacitor, so the output stage pushes and pulls. A slow servo holds the source's current at 32 times a copy of IBIAS through a replica finger whose drain sits at VREF. EN low holds every stage output at a rail. |
| trim_dac | 63 binary-weighted long PMOS units, steered into N1A or N1B by T0 to T5, and one more unit into N1A while CAL is high (the half step). |
| cal_switch | S_fb closes the follower loop from OUT to INN while CAL is low. S_short ties INN to VREF while CAL is high. Break-before-make delays keep both from conducting at once. |
| out_detector | Two inverters from OUT to CMP, powered only while CAL is high. CMP is held low otherwise. |
| sar_logic | EN synchroniser and the six-trial search on CLK. |

## Pins

### Analog top level

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | Supply of every analog block |
| VSS | supply | 0 V | Ground |
| VREF | analog input | 0.3 V | Reference to be buffered, the gate of the noninverting input and of the DAC reference's follower in the bias tree. It is tied to INN through S_short while CAL is high. |
| IBIAS | analog input | 0.36 to 0.48 V | Sinks the 10 uA bias current from a source in the system. The pin sits one NMOS gate-source voltage above VSS. |
| EN | digital input | VDD CMOS | High turns the bias tree on. Low powers the buffer down, holds every stage of the amplifier off and clamps IBIAS to VSS. Hold EN low until VDD is within 1.08 to 1.32 V and CLK runs. The logic has no power-on reset, so with EN tied high the search may be skipped or never end. |
| CAL | digital input | VDD CMOS | High selects calibration (loop open, inputs shorted, detector and half-step unit on). Low closes the follower loop. |
| T0 to T5 | digital input | VDD CMOS | Trim code, T5 the most significant bit. Code 32 is the start of the search. |
| OUT | analog output | 0.3 V | Buffered reference, for 10 kOhm in parallel with 10 pF |
| CMP | digital output | VDD CMOS | High while OUT is above the detector threshold near mid-supply and CAL is high. Low while CAL is low. It drives one standard-cell input. |

### SAR logic

| port | direction | level | function |
|---|---|---|---|
| clk | input | VDD CMOS | 20 kHz calibration clock, rising edge |
| en | input | VDD CMOS | Enable. Low clears the synchroniser and holds the search in reset at once. |
| cmp | input | VDD CMOS | Detector output CMP, through a standard-cell buffer |
| trim[5:0] | output | VDD CMOS | Trim code to T5 to T0, 100000 in reset |
| cal | output | VDD CMOS | To CAL, high in reset and during the search |
| done | output | VDD CMOS | High one clock period after CAL falls, until EN falls |

The logic runs from the same supply as the analog top level, and every testbench connects it
through sg13g2_buf_1 cells of the kit's standard-cell library.

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -40 to 85 C, 27 C typical |
| reference VREF | 0.3 V |
| load on OUT | 10 kOhm in parallel with 10 pF, stable from 0 to 22 pF |
| bias current IBIAS | 10 uA sunk from the system, at least 0.4 V of headroom left to its source |
| clock CLK | 20 kHz |

The characteristics are given at the five corners below. The worst-case and best-case passives
are the kit's wcs and bcs sets for resistors, capacitors and HBTs.

| corner | MOS | VDD | temperature | passives |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ff_hot | ff | 1.32 V | 85 C | bcs |

In every testbench IBIAS is fed from a kit PMOS mirror (w = 4 um, l = 2 um) from VDD and VREF from
a source with 1 kOhm in series.

## Calibration

While EN is low the logic is held in reset with CAL high and TRIM at 100000, and the bias tree is
off. After EN rises, it passes a two-stage synchroniser on CLK, which also gives the bias and the
amplifier a full period to settle. The search then judges bits 5 down to 0, one on each rising
CLK edge, each a full period after its trial code was set. A trial bit is kept while CMP is high,
and the next lower bit is set for its trial. On the edge that judges bit 0, CAL falls, S_fb closes
the loop, S_short opens and the detector powers down. DONE rises on the next edge. The half-step
unit is on only while CAL is high, so the search rounds to the nearest code instead of truncating.
Every calibration needs a rising edge of EN after the supply is up.

| event | CLK rising edges after EN | time after EN at 20 kHz |
|---|---|---|
| synchroniser released | 2 | 50 to 100 us |
| bit 5 judged | 3 | 100 to 150 us |
| bit 0 judged, CAL falls | 8 | 350 to 400 us |
| DONE rises | 9 | 400 to 450 us |

The range in each row is set by the phase of EN against CLK. With EN rising 0.1 us after a CLK
edge, the worst phase, DONE rose 449.9 us after EN in every run of the calibration testbench on
transistors, and OUT was within 1 mV of VREF by then (the calibration time in the electrical
characteristics). The code is held until EN falls, and a new calibration starts with the next
rising edge of EN.

During the search the amplifier runs open loop. A trial that drives OUT to VSS leaves the third
stage unlimited, so the VDD pin draws well above the regulating current for that CLK period, and
the supply must allow for it. In the calibration testbench of the sign-off run
`signoff run signoff/vilnestbuffer.toml` on commit `52a9ad9`, the VDD pin drew up to 4.75 mA at
tt and up to 6.83 mA at worst (ff_cold, first mismatch sample), in stretches of up to three CLK
periods when trials in a row drove OUT low. While regulating it draws near 1.85 mA.

![Start-up of the whole buffer at tt](calibration_tt.png)

The start-up plot shows EN, CAL, DONE, the trim code and OUT in the first mismatch sample of the
calibration testbench at tt, on the extracted core, in the sign-off run `signoff run
signoff/vilnestbuffer.toml` on commit `52a9ad9`. It is drawn by `make plots`. Every calibration
testbench holds EN low for 120 us before it rises, so each calibration starts from the power-down
state.

## Offset over temperature

The code found at power-up holds OUT near VREF when the temperature later moves. The Gm2 input
XM6 has the length and finger width of the first-stage diode XM4, so the two drains of the
first-stage mirror move together and the systematic offset at the DAC's neutral code drifts by
less than 3 uV/C. The DAC unit current is half the difference current of a replica of the input
pair, at the pair's length and current density, whose gates sit one fifteenth of a copy of VREF
apart across a ladder of like rsil units. The input-referred step is then a ratio of like
transconductances times a fraction of VREF, so it holds over temperature. From 1.08 to 1.32 V the
step changes by +0.07 to +0.53 % (section Offset over the supply).

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| worst held offset at -40 and 85 C, 20 samples (uV) | 411 | 680 | 620 | 645 | 649 |
| span from code 0 to 63 at -40 C (mV) | 21.78 | 21.78 | 21.78 | 21.76 | 21.76 |
| span from code 0 to 63 at 85 C (mV) | 22.03 | 22.11 | 22.11 | 22.00 | 22.00 |
| change of the span, -40 to 85 C (%) | +1.14 | +1.50 | +1.50 | +1.12 | +1.12 |

The held offset is the larger magnitude of OUT less VREF at -40 and at 85 C with the final code of
the search held, which includes the residual of the trim itself. The figures are from the offset
testbench in the sign-off run `signoff run signoff/vilnestbuffer.toml` on commit `52a9ad9`, with
mismatch for the held offset and without it for the span. A unit current that was a fixed fraction
of the tail current moved the span by +34 % over the same range, and left up to 1.7 mV of held
offset (`doc/runs.rst`). The figures assume an IBIAS that does not move with temperature, as the
testbench's source does not.

The trim correction is a fixed fraction of VREF. A change of VREF after calibration scales the
correction of the held code, by about 104 uV a code from code 31 for 100 mV of VREF at tt, and
OUT follows with the 0.3 us time constant of the DAC's unit reference. With VREF fixed, as in use,
nothing moves.

## Offset over the supply

The code found at power-up also holds OUT near VREF when the supply later moves anywhere from 1.08
to 1.32 V. Three mechanisms moved the trimmed output with the supply, and the first two are removed
in the circuit. An NMOS cascode holds the drain of the Gm2 input XM6, whose gate VBC is a diode
voltage referred to VSS. A servo in the bias tree sets VBP so that a replica finger of the
first-stage tail, its drain held at the tail's voltage, carries a copy of IBIAS, and the DAC unit
current comes from a replica pair at the same voltages, so the tail and the trim step hold together.
The servo's loop crosses unity at 3.4 to 11.3 MHz with 45.8 to 87.1 degrees of phase margin and at
least 28.6 dB of gain margin over the corners (`doc/runs.rst`). What is left is the ratio of the
stage-2 PMOS mirror, whose copy sees the supply on its drain while its diode does not. It lowers
XM6's current by about 3 % over the range and moves OUT by about -0.2 mV.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| worst held offset at 1.08 and 1.32 V, 20 samples (uV) | 395 | 393 | 300 | 360 | 398 |
| move of OUT from the calibration supply, no mismatch (uV) | 203 | 223 | 190 | 181 | 215 |
| span from code 0 to 63 at 1.08 V (mV) | 21.82 | 21.78 | 22.11 | 21.66 | 21.96 |
| span from code 0 to 63 at 1.32 V (mV) | 21.90 | 21.90 | 22.13 | 21.76 | 22.00 |
| change of the span, 1.08 to 1.32 V (%) | +0.34 | +0.53 | +0.07 | +0.42 | +0.20 |

The held offset is the larger magnitude of OUT less VREF at 1.08 and 1.32 V with the final code of
the search held, which includes the residual of the trim itself. The slow and fast corners
calibrate at one end of the range and are read at the other. The tt corner calibrates at 1.2 V
and also at 1.08 and 1.32 V, and each code is read at both ends, so the tt figure covers a part
trimmed at either end and run at the other. The figures are from the offset testbench in the
sign-off run `signoff run signoff/vilnestbuffer.toml` on commit `52a9ad9`. The project bounds the
held offset at 600 uV and the change of the span at 1 %. The move without mismatch has a stretch
goal of 200 uV, which tt, ss_cold and ff_hot miss by up to 23 uV. The testbench's IBIAS, a PMOS
mirror from VDD, itself moves by about 0.8 % over the range and is part of these figures.

## Regulation

While the buffer regulates, its code is held and OUT moves with the supply and the load only as far
as the loop gain allows. The figures below are from the regulation testbench
(`benches/regulation.sp`), in which the follower regulates at code 32 with CAL low, VREF through
1 kOhm, 10 kOhm in parallel with 10 pF on OUT and IBIAS fed from the testbench's kit mirror on
VDD. EN and T5 follow the supply, as the logic drives them. The testbench has no mismatch, and the
untrimmed offset at code 32 does not enter a change of OUT.

The line regulation is the change of OUT over a DC sweep of the supply from 1.08 to 1.32 V,
divided by 0.24 V. A negative figure means that OUT falls as the supply rises. The load regulation
is the fall of OUT while a current source beside the load goes from pushing 200 uA into OUT to
drawing 200 uA from it, divided by 0.4 mA, which makes it the closed-loop output resistance in
mOhm. The steepest figures are the largest slopes between neighbouring points of each sweep. The
supply current is that of the VDD pin alone, at the supply of the corner and at both ends of the
sweep. The testbench's bias mirror draws twice the bias current from VDD besides, which the
supply current of the electrical characteristics includes. `make regulation` runs the testbench at
the five corners outside the sign-off run, because no row of the specification uses its figures,
and writes the table below.

<!-- regulation begin -->
Generated by `tools/regulation.py` from the run of `make regulation` on commit `52a9ad9`, whose logs are in `build/signoff/vilnestbuffer.sim.regulation`.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| supply of the corner (V) | 1.20 | 1.08 | 1.08 | 1.32 | 1.32 |
| line regulation, 1.08 to 1.32 V (uV/V) | -831 | -908 | -796 | -747 | -892 |
| steepest line regulation, 10 mV steps (uV/V) | -898 | -1291 | -955 | -869 | -953 |
| load regulation, -200 to 200 uA drawn from OUT (uV/mA) | 10.1 | 9.1 | 15.0 | 7.1 | 13.9 |
| steepest load regulation, 10 uA steps (uV/mA) | 14.5 | 13.5 | 22.4 | 9.8 | 19.7 |
| supply current at the supply of the corner (mA) | 1.824 | 1.827 | 1.809 | 1.842 | 1.821 |
| supply current at 1.08 V (mA) | 1.824 | 1.827 | 1.809 | 1.843 | 1.820 |
| supply current at 1.32 V (mA) | 1.824 | 1.827 | 1.809 | 1.842 | 1.821 |
<!-- regulation end -->

The output current servo holds the driven source at 32 times a copy of IBIAS, so the supply
current moves by at most 1.1 uA across the supply at any corner and stays within 1.81 to 1.84 mA
over the corners. The line regulation is the supply move of the section Offset over the supply,
without mismatch.

## Power-down

While EN is low the bias tree is off and the amplifier holds N1B, V02 and V03 at VSS and the gates
of its PMOS mirrors and of the output source at VDD, so no stage conducts and the load pulls OUT to
VSS. The VDD pin then draws leakage alone.

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| VDD pin current with EN low (uA) | 0.026 | 0.0003 | 0.053 | 0.013 | 1.44 |

The figures are from the `powerdown` testbench (a transient of 20 us with EN low, averaged over its
last 10 us) in the sign-off run `signoff run signoff/vilnestbuffer.toml` on commit `52a9ad9`. The
project bounds them at 5 uA at every corner. IBIAS is clamped to VSS while EN is low, so the
system's bias current still flows into the pin and on to VSS. The system should turn its source off
with EN. That current is not part of the figures above, because the testbench feeds IBIAS from a
supply of its own.

## Load range

The follower is stable with 0 to 22 pF in parallel with the 10 kOhm load. Its output source is
driven from V03 through a 1.35 pF capacitor, so the output stage pushes and pulls above about
15 MHz, below the loop's unity-gain frequency and its inner pole pair. Below that frequency the
source's gate follows the diode XM23 and so VDD, and the source is a fixed current, which keeps the
supply rejection. The
characteristics below give the least phase and gain margins over every 0 dB and -180 degree
crossing at 0 and 22 pF, and the number of 0 dB crossings, which is one at every corner. Beyond
22 pF the follower is not specified. At 33 pF the least gain margin was 3.83 dB at ff_cold, where
the magnitude crossed 0 dB three times, and 5.95 to 7.44 dB with one crossing at the other corners.
At 47 pF only ss_hot kept one crossing (5.19 dB), and at 100 pF the gain margin was -16.1 dB at
ss_hot, while at the other corners the measured phase never reached -180 degrees, so no margin
was found (`signoff sim signoff/vilnestbuffer.toml loopgain --at cload=33p,47p,100p` at the five
corners on commit `acc0ade`).

A servo holds the source's current. A replica finger of the source, its drain held at VREF, must
carry a copy of IBIAS, and a small amplifier adds to the current of the diode that sets the
source's gate until it does, so the source carries 32 times that copy, about 0.85 mA, at every
corner and supply. While regulating the buffer drew 1.845 mA at tt and 1.830 (ss_hot) to
1.863 mA (ff_cold) over the corners, in the calibration testbench (`idd_ma`) of the sign-off run,
against 1.72 to 2.09 mA before the servo. The project bounds it at 1.9 mA at every corner. The
servo's loop crosses unity at 2.5 to 4.5 MHz, about a tenth of the follower's bandwidth, and PG
settles into a 1 mV band 0.48 to 0.98 us after EN. The lower source current at the fast corners
cost gain margin beyond 22 pF (6.02 dB at 33 pF and ff_cold before).

![Follower step into 22 pF at the five corners](step_22p.png)

The step of VREF from 0.25 to 0.35 V into 10 kOhm in parallel with 22 pF is from the step testbench
of the same sign-off run, whose record runs 4 us past the step. The fast edge settles within about
40 ns at every corner, as before the trim's reference followed VREF, but the 0.1 % band is reached
only after a slow tail of about 140 uV, because the step of VREF also scales the trim correction
(section Offset over temperature), and the tail servo follows VREF through a filter of about 0.1 us.
The settling times are 119 to 273 ns, over the stretch limit of 200 ns at ss_hot (272.8 ns), and
with 10 pF they are alike.

## Electrical characteristics

The table is taken from one run of the sign-off command, which its first line names. A row with
mismatch samples gives the worst sample of each corner, and a row that the specification bounds at
tt alone has no other corner. A limit marked stretch is a goal of the specification and gates
nothing. The netlist column is the sign-off command's own. It reads schematic because the bias
tree, trim DAC, calibration switch, detector and the kit's sg13g2_buf_1 were simulated from their
netlists, and configured for the logic benches, which simulate no netlist. The last column gives
what each figure comes from: transistors with the NGCC core extracted from its layout, the
real-number model (fitted at the same corner to the extracted core and the other blocks), the
model with the SAR RTL in Icarus, or the logic routed by the OpenROAD flow.

<!-- characteristics begin -->
Generated by `make characteristics` from `table.md` and `values.csv` in `build/signoff/vilnestbuffer/spec`, written by `signoff run signoff/vilnestbuffer.toml on commit 52a9ad9`.

| figure | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | per corner | netlist | figure from |
|---|---|---|---|---|---|---|---|---|---|---|
| Open-loop DC gain | at least 80 | dB | 95.42 | 96.45 | 92.58 | 98.17 | 92.87 | nominal | schematic | extracted core, other blocks schematic |
| Unity-gain bandwidth, 10 kOhm \|\| 10 pF load | at least 20 | MHz | 30.38 | 32.29 | 23.77 | 41.07 | 29.88 | nominal | schematic | extracted core, other blocks schematic |
| Phase margin, 10 kOhm \|\| 10 pF load | at least 45 | deg | 57.73 | 57.58 | 57.35 | 57.1 | 56.31 | nominal | schematic | extracted core, other blocks schematic |
| PSRR from VDD of the unity-gain follower at 1 MHz | at least 20 | dB | 58.45 | 55.24 | 56.56 | 61.61 | 58.89 | nominal | schematic | extracted core, other blocks schematic |
| Offset magnitude after trim, each mismatch sample | at most 600 | uV | 149.9 | 179.4 | 167 | 171.4 | 178.1 | worst of 20 samples | schematic | extracted core, other blocks schematic |
| Enable to calibration done with the output within 1 mV of the reference | at most 500 | us | 449.9 | 449.9 | 449.9 | 449.9 | 449.9 | worst of 3 samples | schematic | extracted core, other blocks schematic |
| Output error after calibration, whole circuit | at most 1000 | uV | 159.5 | 101.7 | 183.4 | 118.8 | 68.9 | worst of 3 samples | schematic | extracted core, other blocks schematic |
| Output error after calibration, whole circuit, typical | at most 1000 | uV | 218.7 |  |  |  |  | nominal | schematic | extracted core, other blocks schematic |
| Supply current while regulating, typical | at most 2 | mA | 1.845 |  |  |  |  | nominal | schematic | extracted core, other blocks schematic |
| Model unity-gain bandwidth against the extracted core | at most 15 | % | 2.61 | 2.65 | 2.29 | 3.14 | 2.68 | nominal | schematic | model |
| Self-checking calibration bench on the model, failures | at most 0 |  | 0 |  |  |  |  | nominal | configured | model and RTL |
| Outputs unknown after reset | at most 0 |  | 0 |  |  |  |  | nominal | configured | model and RTL |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | ns | 14.7 |  |  |  |  | nominal | configured | routed logic |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | ns | 0.126 |  |  |  |  | nominal | configured | routed logic |
| Routing and DRC violations of the routed logic | at most 0 |  | 0 |  |  |  |  | nominal | configured | routed logic |
| PSRR from VDD at 1 MHz, stretch | at least 40 (stretch) | dB | 58.45 | 55.24 | 56.56 | 61.61 | 58.89 | nominal | schematic | extracted core, other blocks schematic |
| Follower settling to 0.1% after a 0.25 to 0.35 V step | at most 200 (stretch) | ns | 145.3 | 120.9 | 272.8 | 136.4 | 167.3 | nominal | schematic | extracted core, other blocks schematic |
| Offset magnitude before trim, each mismatch sample (reported) | at most 8000 (stretch) | uV | 3751 | 4058 | 4153 | 3480 | 3427 | worst of 20 samples | schematic | extracted core, other blocks schematic |
| Gain margin of the follower's loop, 10 kOhm \|\| 10 pF load | at least 6 | dB | 9.84 | 9.94 | 10.37 | 8.95 | 9.52 | nominal | schematic | extracted core, other blocks schematic |
| Least phase margin over the 0 dB crossings, 10 kOhm with no load capacitance and with 22 pF | at least 45 | deg | 57.65 | 57.48 | 57.21 | 57.1 | 56.21 | nominal, worst of cload=0p and cload=22p | schematic | extracted core, other blocks schematic |
| Least gain margin over the -180 degree crossings, 10 kOhm with no load capacitance and with 22 pF | at least 6 | dB | 8.13 | 8.28 | 8.94 | 6.83 | 7.87 | nominal, worst of cload=0p and cload=22p | schematic | extracted core, other blocks schematic |
| 0 dB crossings of the follower's loop gain, 10 kOhm with no load capacitance and with 22 pF | at least 1, at most 1 |  | 1 | 1 | 1 | 1 | 1 | nominal, worst of cload=0p and cload=22p | schematic | extracted core, other blocks schematic |
| Follower settling to 0.1% after a 0.25 to 0.35 V step, 10 kOhm \|\| 22 pF | at most 200 (stretch) | ns | 144.8 | 119.4 | 272.8 | 136.4 | 166.3 | nominal, at cload=22p | schematic | extracted core, other blocks schematic |
| VDD pin current with EN low, system bias source apart | at most 5 | uA | 0.02597 | 0.0002689 | 0.05346 | 0.01291 | 1.437 | nominal | schematic | extracted core, other blocks schematic |
| Supply current while regulating, with 5 % left to the specification's limit at every corner | at most 1.9 | mA | 1.845 | 1.848 | 1.83 | 1.863 | 1.842 | nominal | schematic | extracted core, other blocks schematic |
| Headroom of the system bias source, VDD less V(IBIAS) | at least 0.4 | V | 0.7804 | 0.5988 | 0.6266 | 0.93 | 0.9588 | nominal | schematic | extracted core, other blocks schematic |
| Input-referred trim correction from the start code to code 0 | at least 8 | mV | 11.09 | 11.05 | 11.22 | 11.04 | 11.17 | nominal | schematic | extracted core, other blocks schematic |
| Input-referred trim correction from the start code to code 63 | at least 8 | mV | 10.77 | 10.73 | 10.89 | 10.72 | 10.83 | nominal | schematic | extracted core, other blocks schematic |
| Offset magnitude with the final trim code held and the temperature moved to -40 and 85 C, each mismatch sample | at most 1000 | uV | 411 | 679.6 | 619.9 | 645 | 649.1 | worst of 20 samples | schematic | extracted core, other blocks schematic |
| Change of the input-referred trim span (codes 0 to 63) from -40 to 85 C | at least -5, at most 5 | % | 1.142 | 1.502 | 1.502 | 1.117 | 1.117 | nominal | schematic | extracted core, other blocks schematic |
| VBD within 1 mV of its final value after EN rises, before the first trial | at most 50 | us | 1.833 | 1.62 | 2.139 | 1.502 | 1.958 | nominal | schematic | extracted core, other blocks schematic |
| Offset magnitude with the final trim code held and the supply moved to 1.08 and 1.32 V, each mismatch sample; at tt also after searches at both ends | at most 600 | uV | 395 | 392.9 | 300.2 | 359.8 | 398.3 | worst of 20 samples | schematic | extracted core, other blocks schematic |
| Change of the input-referred trim span (codes 0 to 63) from 1.08 to 1.32 V | at least -1, at most 1 | % | 0.3445 | 0.5285 | 0.0686 | 0.424 | 0.1975 | nominal | schematic | extracted core, other blocks schematic |
| Largest move of OUT - VREF from the calibration supply to either end of 1.08 to 1.32 V, final code held | at most 200 (stretch) | uV | 202.7 | 223.1 | 190 | 181.3 | 215.4 | nominal | schematic | extracted core, other blocks schematic |
| VBP within 1 mV of its final value after EN rises, before the first trial | at most 50 | us | 0.4984 | 0.4749 | 0.6441 | 0.3866 | 0.4527 | nominal | schematic | extracted core, other blocks schematic |
| The output source's gate within 1 mV of its final value after EN rises, before the first trial | at most 50 | us | 0.6884 | 0.9849 | 0.9591 | 0.4766 | 0.5027 | nominal | schematic | extracted core, other blocks schematic |
| Worst closed-loop residual of the model over the trim span, searched by the SAR logic | at most 600 | uV | 183.9 | 181.2 | 186 | 182 | 187.3 | nominal | schematic | model |
| Latest DONE after EN in three calibrations of the model with the SAR logic | at most 500 | us | 449.9 | 449.9 | 449.9 | 449.9 | 449.9 | nominal | schematic | model |
<!-- characteristics end -->

## Model and logic

The real-number model `model/vilnestbuffer.sv` is fitted at every corner, in the same sign-off
run, to block simulations of the extracted core, the trim DAC and the detector. Its unity-gain
bandwidth, measured by running the model in Icarus, is within 3.14 % of the extracted core's at
every corner, and its PSRR at 1 MHz is within 2.3 dB of the core's. At 1 kHz, far inside the
loop's bandwidth, where the PSRR is the DC rejection (57.4 to 70.8 dB over the corners), the model
is within 0.03 dB of the core. Its supply current output `idd` reads the blocks' VDD pin in
regulation, 1.809 to 1.842 mA over the corners. Besides the four stage nodes
it carries the gate of the driven output source, coupled to V03 by the level-shift capacitor and
held by the diode XM23, and the output of the source's current servo. The model leaves out the mirror poles of the stages, so its phase
margin is higher than the core's, and it is not used for any stability figure. Its trim table holds the closed-loop correction of all 64
codes from DC points of the whole buffer. The SAR RTL searched 6301 offsets across the trim span
with its decisions taken from that table, and the worst residual was 187.3 uV (ff_hot). Three full
calibrations of the model with the RTL ended 449.9 us after EN at every corner.

The logic testbench calibrates the model with the committed tt parameters once for each of the 64
codes, with every offset at least 66.9 uV (0.19 of a step) from a transition, and drops EN in mid-search in
one calibration of eight. It counts a failure for DONE later than 500 us after EN, for any code
other than the nearest, and for a residual above half a step plus the table's DNL (199.0 uV at
tt). It counted no failure, and the reset test, which starts with every register unknown and
releases EN at seven phases of CLK, found no unknown output.

The SAR logic was taken through the stock OpenROAD flow on ihp-sg13g2 at a 20 ns clock, with the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the kit's standard cells and a 5 % derate.
The worst setup slack is 14.70 ns at the slow corner and the worst hold slack 0.126 ns at the fast
corner, with no routing DRC, antenna or unrouted-net violation. At the 50 us clock of use the setup
slack is larger by nearly 50 us.

These figures are from the sign-off run `signoff run signoff/vilnestbuffer.toml` on commit `52a9ad9`.

## Output noise

The output noise is an estimate from a small-signal `.noise` analysis of the unity-gain follower
in regulation at tt, with CAL low and the trim at mid-code (testbench `benches/noise.sp`, run by
`make noise`). ngspice has no periodic noise analysis. In regulation no clock runs and no switch
moves, so the estimate covers the regulating buffer only. It includes the thermal noise of the
1 kOhm in series with the testbench's reference source and the noise of the kit mirror that feeds
IBIAS. The rsil ladder of the bias tree is included with the kit's resistor noise. The replica
pair that sets the DAC unit current reaches the output in proportion to the trim correction, so
it adds little at mid-code and most at codes 0 and 63. The same testbench with the code set to 0
or 63 gave 62.1 uV rms and 368 nV/rtHz at 1 kHz at tt, in runs made outside `make noise` while the
DAC reference was designed.

The figures below are from `make noise` on commit `52a9ad9`, at mid-code.

| figure | bench figure | tt |
|---|---|---|
| output noise, 10 Hz to 10 MHz | `noise_uv` | 58.8 uV rms |
| the 1 kOhm reference source resistance alone, 10 Hz to 10 MHz | `reference_noise_uv` | 12.9 uV rms |
| output noise density at 1 kHz | `density_1khz_nv` | 310 nV/rtHz |
| output noise density at 100 kHz | `density_100khz_nv` | 33.8 nV/rtHz |

The two totals add in quadrature, so the buffer's own output noise without the reference source
resistance is 57.4 uV rms. Flicker noise sets the density up to a few hundred kilohertz,
and above 1 MHz the density stays near 15 nV/rtHz.

![Output noise density at tt](noise_tt.png)

The density is drawn by `make plots` from the run of `make noise`
(`build/signoff/vilnestbuffer.sim.noise/spec`). The sign-off run leaves this testbench out,
because no row of the specification uses its figures.

## Plots

Every plot below is drawn by `make plots` from a recorded run, which its title names.

![Loop gain at the five corners](loopgain.png)

The loop gain of the follower, broken at INN behind S_fb, is from the loopgain testbench of the
sign-off run `signoff run signoff/vilnestbuffer.toml` on commit `52a9ad9`, with 10 pF. The legend
gives the unity-gain bandwidth and the least phase margin of each corner.

![PSRR at the five corners](psrr.png)

The PSRR is -20 log10 of the gain from VDD to OUT in the psrr testbench of the same run, and the
legend gives its value at 1 MHz.

![Follower step at the five corners](step.png)

The step of VREF from 0.25 to 0.35 V reaches the buffer through 1 kOhm, in the step testbench of the
same run. The levels differ between corners by the untrimmed offset, because that testbench holds
the trim at mid-code.

![Offset before and after trim](offset.png)

The histograms hold the input offset before and after trim, and the held offset at the larger of
-40 and 85 C, of 300 mismatch samples at ss_cold and 300 at ff_hot, from the records of
`make yield` on commit `acc0ade`. The dashed lines mark the 600 uV bound of the specification and
the project's 1000 uV bound on the held offset. The worst held offset was 989.9 uV at ss_cold
and 841.2 uV at ff_hot, and the worst offset after trim 206.2 and 191.2 uV. With the code held
and the supply moved to 1.08 and 1.32 V, the worst was 420.4 uV at ss_cold and 419.1 uV at
ff_hot, against the project's 600 uV (`doc/yield.md`). The tail servo's filter has changed since
that run. It carries no DC current, so the offsets follow the same distribution, but the kit now
draws other samples.

![The drawn NGCC core](layout.png)

The drawn core is 175.0 um by 79.7 um. Cm1 to Cm3 stand in a row with their bottom plates on the
OUT bus, with the level-shift capacitor beside Cm3 and the driven output source below it, and the
Gm1 and Gmf1 pairs are common-centroid arrays, each in an n-well of its own. The servo's replica
finger sits in the middle of the source's fingers, and its amplifier in a column beside the Gm3
sinks. The
picture is drawn by `tools/plot_layout.py` from the GDS of `make layout`.
