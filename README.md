# vilnestbuffer

vilnestbuffer is a self-calibrating 0.3 V reference buffer for power-management chips on IHP
SG13G2. It drives 10 kOhm in parallel with 10 pF from a single 1.08 to 1.32 V supply, over -40 to
85 C, with a unity-gain bandwidth above 20 MHz. The amplifier is a four-stage nested Gm-C (NGCC)
design after "A high-frequency and low-voltage CMOS amplifier" (Doicaru and Serban, section
Implementation of NGCC topology) and You, Embabi and Sanchez-Sinencio, "Multistage amplifier
topologies with nested Gm-C compensation" (IEEE JSSC, vol. 32, no. 12, 1997). Simple gain stages
give more than 90 dB without cascodes, and feedforward twins Gmf_i = Gm_i cancel the numerator
zeros, so the loop is all-pole and its margins follow from the four stage frequencies
(F = 1 2 5 7 at GB = 30 MHz). At power-up a SAR search trims the input offset through a 6-bit
current DAC into the first-stage loads and reads the open-loop amplifier through an inverter pair.
The code is held as logic, so nothing is stored on a capacitor and no clock runs after calibration.
The DAC's unit current follows a replica of the input pair driven by a fixed fraction of VREF, and
the second stage's input matches the first-stage diode, so the trimmed output stays within 1 mV
of VREF from -40 to 85 C. A cascode on the second stage's input and a servo on the first-stage tail
keep it within 0.6 mV when the supply later moves anywhere from 1.08 to 1.32 V.
The output source is driven from the third stage through a capacitive level shift, so the output
stage pushes and pulls and the follower stays stable from 0 to 22 pF beside the 10 kOhm load. A
slow servo holds the source's current at 32 times a copy of IBIAS, through a replica finger whose
drain sits at VREF, so the supply current stays near 1.85 mA at every corner and across the supply
while the buffer regulates.
With EN low every stage output is held at a rail and the buffer draws leakage alone.

Every analog block is hand-written SPICE on sg13_lv MOS, cap_cmim and rsil, and the SAR logic is
SystemVerilog. The NGCC core is drawn and every bench of the buffer runs its extraction. The bias
tree, trim DAC, calibration switch and detector are schematics with estimated wire loads.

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

| block | file | ports |
|---|---|---|
| bias_tree | `spice/bias_tree.spice` | VDD VSS IBIAS EN VREF VBP VBN VBC VBD |
| ngcc_amp | `spice/ngcc_amp.spice` | VDD VSS INP INN OUT N1A N1B VBP VBN VBC EN |
| trim_dac | `spice/trim_dac.spice` | VDD VSS VBD CAL T0..T5 N1A N1B |
| cal_switch | `spice/cal_switch.spice` | VDD VSS CAL VREF OUT INN |
| out_detector | `spice/out_detector.spice` | VDD VSS CAL IN CMP |
| sar_logic | `rtl/sar_logic.sv` | clk en cmp trim[5:0] cal done |
| analog top level | `spice/vilnestbuffer.spice` | VDD VSS VREF IBIAS EN CAL T0..T5 OUT CMP |

IBIAS takes 10 uA from the system and sits one NMOS gate-source voltage above VSS, so the
system's source keeps at least 0.4 V (the project row `ibias_headroom`). Every bench feeds it from
a kit PMOS mirror outside the IP. EN low holds the logic in reset with CAL high and TRIM at
100000, turns the bias off and clamps IBIAS to VSS, so the system should turn its source off with
EN. The core then holds N1B, V02 and V03 at VSS and its mirror and output-source gates at VDD, so
no stage conducts (the project row `powerdown_current`, at most 5 uA from the VDD pin at every
corner). After EN rises it passes a two-stage synchroniser on the 20 kHz
CLK, which is also the settling wait, and the logic judges bits 5 down to 0, each a full period
after it was set. A trial bit is kept while CMP is high. After bit 0, CAL falls, the loop closes
and the detector powers down, and DONE rises one period later. The logic has no power-on reset,
so every calibration needs a rising edge of EN after VDD is within 1.08 to 1.32 V and CLK runs.

## Results

Every figure below comes from `signoff run signoff/vilnestbuffer.toml` on commit `52a9ad9`, which
ended in SIGNOFF PASS. The core was extracted from its layout (`parasitics = "c"`), and the bias
tree, trim DAC, calibration switch and detector were schematics with estimated wire loads.
Because those blocks are schematics, the sign-off command reports the buffer's rows as "met on the
schematic". The run covered tt, ss_cold, ss_hot (1.08 V, -40 and 85 C, worst-case passives),
ff_cold and ff_hot (1.32 V, best-case passives), with 20 mismatch samples a corner for the offset
and 3 for calibration. The core's own row and the crossings, the yield run and the schematic
figures are in `doc/runs.rst`.

| figure | limit | tt | worst (corner) |
|---|---|---|---|
| open-loop DC gain | at least 80 dB | 95.4 dB | 92.6 dB (ss_hot) |
| unity-gain bandwidth | at least 20 MHz | 30.4 MHz | 23.8 MHz (ss_hot) |
| phase margin | at least 45 deg | 57.7 deg | 56.3 deg (ff_hot) |
| gain margin (project row) | at least 6 dB | 9.8 dB | 9.0 dB (ff_cold) |
| least phase margin at 0 and 22 pF (project row) | at least 45 deg | 57.7 deg | 56.2 deg (ff_hot, 22 pF) |
| least gain margin at 0 and 22 pF (project row) | at least 6 dB | 8.1 dB | 6.8 dB (ff_cold, 22 pF) |
| 0 dB crossings at 0 and 22 pF (project row) | exactly 1 | 1 | 1 (every corner) |
| PSRR at 1 MHz | at least 20 dB (40 dB stretch) | 58.5 dB | 55.2 dB (ss_cold) |
| settling to 0.1%, 0.25 to 0.35 V (stretch, missed) | at most 200 ns | 145.3 ns | 272.8 ns (ss_hot) |
| settling to 0.1% into 22 pF (stretch, project row, missed) | at most 200 ns | 144.8 ns | 272.8 ns (ss_hot) |
| offset after trim | at most 600 uV | 150 uV | 179 uV (ss_cold) |
| offset with the code held at -40 and 85 C (project row) | at most 1000 uV | 411 uV | 680 uV (ss_cold) |
| change of the trim span from -40 to 85 C (project row) | within 5 % | +1.14 % | +1.50 % (ss_cold, ss_hot) |
| offset with the code held at 1.08 and 1.32 V (project row) | at most 600 uV | 395 uV | 398 uV (ff_hot) |
| change of the trim span from 1.08 to 1.32 V (project row) | within 1 % | +0.34 % | +0.53 % (ss_cold) |
| move of OUT from the calibration supply over 1.08 to 1.32 V (stretch, project row, missed) | at most 200 uV | 203 uV | 223 uV (ss_cold) |
| offset before trim (stretch) | at most 8000 uV | 3751 uV | 4153 uV (ss_hot) |
| calibration done and OUT within 1 mV, after 120 us of power-down | at most 500 us | 449.9 us | 449.9 us (every run) |
| output error after calibration | at most 1000 uV | 160 uV (3 samples), 219 uV nominal | 183 uV (ss_hot) |
| supply current while regulating | at most 2.0 mA (typical) | 1.845 mA | tt only |
| supply current while regulating (project row) | at most 1.9 mA at every corner | 1.845 mA | 1.863 mA (ff_cold) |
| VDD pin current with EN low (project row) | at most 5 uA | 0.026 uA | 1.44 uA (ff_hot) |
| IBIAS headroom (project row) | at least 0.4 V | 0.78 V | 0.60 V (ss_cold) |
| DAC reference settled after EN (project row) | at most 50 us | 1.83 us | 2.14 us (ss_hot) |
| tail servo settled after EN (project row) | at most 50 us | 0.50 us | 0.64 us (ss_hot) |
| output source's gate settled after EN (project row) | at most 50 us | 0.69 us | 0.98 us (ss_cold) |
| trim span towards code 0 (project row) | at least 8 mV | 11.1 mV | 11.0 mV (ff_cold) |
| trim span towards code 63 (project row) | at least 8 mV | 10.8 mV | 10.7 mV (ff_cold) |
| model UGB against the extracted core (model) | at most 15 % | 2.61 % | 3.14 % (ff_cold) |
| trim residual of the model's offset sweep (model, project row) | at most 600 uV | 183.9 uV | 187.3 uV (ff_hot) |
| DONE after EN, model calibrations (model, project row) | at most 500 us | 449.9 us | 449.9 us (every corner) |
| logic bench failures (model and RTL) | 0 | 0 of 64 calibrations | tt only |
| outputs unknown after reset (RTL) | 0 | 0 at 7 release phases | tt only |
| worst setup slack, slow and fast, 5 % derate (routed logic) | at least 0 ns | 14.70 ns (slow) | one run |
| worst hold slack, slow and fast, 5 % derate (routed logic) | at least 0 ns | 0.126 ns (fast) | one run |
| routing DRC, antenna and unrouted nets (routed logic) | 0 | 0 | one run |

The settling rows miss at ss_hot (272.8 ns with 10 and 22 pF) and are met at the other corners (119
to 167 ns). They miss because the trim correction is a fixed fraction of VREF, so a step of VREF
also scales the correction, and OUT follows it with the 0.3 us time constant of the DAC's unit
reference (`doc/notes/trim-correction-follows-vref.md`). The tail servo follows VREF as well,
through a filter of about 0.1 us (`doc/notes/tail-servo-vref-step.md`). The fast edge settles within
about 40 ns. The supply move misses its 200 uV goal by up to 23 uV at tt, ss_cold and ff_hot, which
is the stage-2 mirror's ratio term left after the cascode and the tail servo (`doc/runs.rst`). Both
misses stand in `signoff/pending`.

The output current servo holds the driven source at 32 times a copy of IBIAS, with the replica's
drain at VREF, so the supply current spreads only from 1.830 mA (ss_hot) to 1.863 mA (ff_cold) and
stays flat over the supply (1.81 to 1.84 mA at the VDD pin alone, moving by at most 1.1 uA from 1.08
to 1.32 V, in `make regulation`). The servo's loop crosses unity at 2.5 to 4.5 MHz with 61 to 69
degrees of margin, a tenth of the main loop's bandwidth, in a loop-break run on the schematics
(`doc/runs.rst`). The tail servo in the bias tree crosses unity at 3.4 to 11.3 MHz with 45.8 to
87.1 degrees of phase margin and at least 28.6 dB of gain margin, measured the same way on the
netlist of the sign-off run.

The buffer's specification rows took 1578 s in that run, beside `make crossings`, and its three
planted faults 105 s. Each planted fault was caught: `cm1_half_area` (Cm1 at half its area) by the
phase margin (24.5 to 28.6 deg), `trim_bit4_double` (bit 4 of the DAC drawn with 32 units) by the
model's trim residual (5670 to 5769 uV), `sar_search_ends_early` (the search ends one bit early) by
the logic bench (32 failures), and the layout fault `gm1_drains_swapped` of the core's configuration
by LVS.

The core alone as a follower (bench `core` of `signoff/ngcc_amp.toml`, the whole core extracted)
reached 23.8 MHz at ss_hot and 41.1 MHz at most in `signoff run signoff/ngcc_amp.toml` on commit
`7d11c03` (the circuits of `acc0ade`), over the project's own 22 MHz row, with zero DRC errors and
an LVS match. The offset bench with 300 mismatch samples at ss_cold and ff_hot (`make yield` on
commit `acc0ade`) gave at most 206.2 uV after trim, at most 989.9 uV with the code held at -40 and
85 C (ss_cold), at most 420.4 uV with the code held at 1.08 and 1.32 V, and final codes 20 to 55
(`doc/yield.md`). That run predates the tail servo's present filter, which carries no DC current.
The crossings of `make crossings` are in `doc/crossings.md`.

![Start-up of the whole buffer at tt](doc/calibration_tt.png)

The plot shows EN, the six trials, CAL falling and DONE rising in the first mismatch sample of
the calibration bench at tt in the same run, with the extracted core. It is drawn by `make plots`
(`tools/plot_calibration.py`) from that run's record. The datasheet `doc/datasheet.md` gives the
pins, operating conditions, calibration timing, line and load regulation, the characteristics at
each corner, the output-noise estimate and the other plots.

## Drawn core

![The drawn NGCC core](doc/layout.png)

`layout/ngcc_amp.py` places the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim), made by
KLayout in a batch run one PCell at a time with the sizes of `spice/ngcc_amp.spice`, and wires
them with straight paths and vias. It writes
`build/layout/ngcc_amp.gds` and prints the core's area, 175.0 um by 79.7 um (0.0139 mm2). Cm1 to
Cm3 stand in a row with their bottom plates on the OUT bus, and the level-shift capacitor XC4
stands beside Cm3, its top plate joined to Cm3's on V03. The Gm1 pair and the Gmf1 pair are
common-centroid arrays, each in an n-well of its own tied to its own tail. The mirrors are
interdigitated with dummies. Gm4 is a wide finger array beside the OUT bus, and the driven output
source shares one row with the servo's replica finger XMsr, which sits in the middle of the 32
source fingers under XC4's bottom plate with the same PCell and gate side, so it sees what the
source sees. The diode XM23 has a row of its own beside the source on the PG bar, and PG carries
29.5 fF of wiring. The servo's amplifier stands in a column beside the Gm3 sinks, its pair in an
n-well of its own, and its 2 pF capacitor XCs lies under the source. The power-down holds
and the EN inverter are one-finger rows beside the nodes they hold. The stage-2 cascode has a row
of its own under the stage-2 mirror, so P2 drops straight onto it and D6 stays about 1.5 um
long. Every port is labelled on metal in the top cell.

The core has its own sign-off configuration `signoff/ngcc_amp.toml`: zero DRC errors, an LVS match
against `spice/ngcc_amp.spice`, which holds no estimated wire loads, and the unity-gain bandwidth
of the extracted core alone as a follower (bench `core`). `layout/rules.py` measures two of the
kit's rules that the project checks itself on the GDS, LU.b (every N+ area outside a well within
20 um of a substrate tie) and the wide-metal spacing, and exits nonzero on any violation. The
picture is drawn by `tools/plot_layout.py` from the GDS of `make layout`.

## Real-number model

`model/vilnestbuffer.sv` is a real-number model of the buffer in calibration and in regulation,
for testbenches of the SAR logic in Icarus. Its state is the departure of the four stage outputs
N1B, V02, V03 and OUT, of the output source's gate PG and of the current servo's output SO from
their operating point in regulation, and the nodes obey

    C dv/dt = -G v + D i + S (vdd - VDD_V)

where C holds the node capacitances, Cm1 to Cm3 and the level-shift capacitor XC4 between V03 and
PG, G the output conductances, the diode on PG and the 10 kOhm load, S the supply currents into
the nodes, and i the ten stage currents that D puts on their nodes. Each stage current is
the stage's gain times its drive. Gm1 to Gm4 drive N1B, V02, V03 and OUT, the feedforward stages
drive OUT from the input (Gmf1), from N1B (Gmf2) and from V02 (Gmf3), and the driven source drives
OUT from VDD less PG. The current servo is two stages: the replica finger with the servo amplifier
drives SO from PG (Gms, the replica's drain DR lumped in, its pole lying near 100 MHz), and XMsg
drives PG from SO (Gmg). A stage current follows its transconductance up to the stage's bias current,
where it slews. Gm4 and the driven source only cut off, each at its own quiescent current, and
either conducts as much as its gate asks otherwise. Every node is held between the rails. The
linear part advances by its exact zero-order-hold matrices for a 2 ns step, computed with
`scipy.linalg.expm`,

    v(k+1) = A v(k) + B u(k) - E e(k)

where u holds the input-referred error and vdd - VDD_V, and e the current beyond each stage's bias
limit, which is held over the step. The model carries the four poles of the stages, a fifth of
the level shift and the servo's pair near 5 MHz. Its inner pole pair sits near 200 MHz with a
damping of 0.57 at tt, where an explicit step of 1 ns would diverge. Once no node moves by more than 1 pV in a step, the model
waits for its next input change, so a calibration costs a few seconds of Icarus time at most.

While CAL is high the inputs are shorted to VREF, the loop is open and the half-step unit is on,
and CMP is high while OUT is above the detector's threshold. While CAL is low the loop is closed
and OUT is VREF plus the residual. While EN is low PG rests at VDD and every other node at VSS, as
the core's power-down holds set them.

The output `idd` is the current into the VDD pin. While EN is high it is the buffer's quiescent
current at the corner (`IDD_A`) plus the driven source's departure from its own quiescent current,
because that source is the one stage that draws its current from VDD and moves with the load. While
EN is low `idd` is zero, as the buffer then draws leakage alone. `IDD_A` is taken at the VDD pin of
the five blocks and leaves out the system's bias source, which the supply current of the calibration
bench includes.

| port | direction | type | meaning |
|---|---|---|---|
| en | in | logic | bias on |
| cal | in | logic | inputs shorted to VREF, loop open, detector and half-step unit on |
| trim[5:0] | in | logic | trim code |
| offset | in | real | input-referred offset of the sample, V |
| vdd | in | real | supply, V |
| vin | in | real | differential test input at the amplifier's input, V (0 in use) |
| out | out | real | output, V |
| idd | out | real | current into the VDD pin, A |
| cmp | out | logic | detector output, low while CAL is low |

The parameters come from the header `vilnestbuffer_params.svh`, found through `iverilog -I`. The
model includes it in its body, and a testbench may include it in its own. The input-referred error
is the offset less the correction of the code, plus the half-step while CAL is high, so the
closed-loop residual at code c is `offset - trim_correction_v[c]`. The header of tt is committed as
`model/tt/vilnestbuffer_params.svh` and is written by `make model CORNER=tt`.

| name | meaning |
|---|---|
| `STEP_NS` | time step of the model, ns |
| `VDD_V`, `VREF_V` | supply and reference of the corner, V |
| `trim_correction_v[0:63]` | input-referred correction of each code in regulation (VREF less OUT), V |
| `HALF_STEP_V` | input-referred shift of the half-step unit, V |
| `MEAN_STEP_V` | correction of code 63 less that of code 0, over 63, V |
| `TRIM_DNL_V` | largest departure of one step from the mean step, V |
| `DETECTOR_THRESHOLD_V` | OUT at which CMP rises, V |
| `DC_GAIN` | open-loop gain at DC |
| `IDD_A` | quiescent current into the VDD pin in regulation, A |
| `NODES`, `OUT_NODE` | number of nodes (N1B, V02, V03, OUT, PG and SO in that order) and the index of OUT |
| `operating_point_v[0:5]` | operating point of each node in regulation, VREF at OUT, V |
| `rest_at_vdd[0:5]` | 1 for a node that rests at VDD while EN is low (PG), 0 for one that rests at VSS |
| `STAGES` | number of stages (Gm1 to Gm4, Gmf1 to Gmf3, the driven source, Gms and Gmg in that order) |
| `stage_gain_s[0:9]` | current that each stage drives into its node per volt of its drive, S |
| `stage_bias_a[0:9]` | bias current of each stage, A |
| `stage_drive[0:9]` | node at each stage's gate, `NODES` for the amplifier's input |
| `stage_from_vdd[0:9]` | 1 for a stage driven by VDD less its gate node, whose current passes the VDD pin (the driven source) |
| `stage_cutoff[0:9]` | 1 for a stage that only cuts off as it pushes its bias into its node (Gm4), -1 for one that only cuts off as it pulls its bias out (the driven source), 0 for one that slews both ways |
| `node_conductance_s[0:5]`, `node_capacitance_f[0:5]`, `node_supply_s[0:5]`, `CM1_F` to `CM3_F`, `CC_F`, `LOAD_S`, `LOAD_F` | node equations, load apart |
| `state_*`, `input_*`, `current_*` | step matrices for calibration and regulation |

### Model bench

The command bench `model` (`tools/model_bench.py`) runs at every corner on the five blocks with
the core extracted. It completes three decks of `benches/` with the corner's header, the netlist
under test and a copy of the core's subcircuit with V02, V03, PG and SO brought out to ports.

| deck | content |
|---|---|
| `model_op.sp` | operating point, node voltages, the current into the five blocks' VDD pin and the drain currents of the stage bias devices |
| `model_dc.sp` | OUT in regulation at every code, the half-step unit, and the threshold of a copy of the detector |
| `model_ac.sp` | loop gain as `benches/loopgain.sp` takes it, the closed-loop supply gain, and with the loop opened for AC a drive at INN, a test current into each stage node in turn and the supply |

The six test currents give the node admittance matrix at every frequency and fix the scale that
node voltages alone leave open. `tools/fit_model.py` takes the conductances from 1 to 100 kHz and
the capacitances by least squares from a tenth of the core's unity-gain frequency to twice it. The
fit fails when a transconductance, an output conductance of the first three stages, the
conductance of PG or SO, a Miller capacitance, the level-shift capacitance or the supply current is
not positive, or when the fitted open loop departs by more than 10 % in magnitude from the core's
loop gain between 1 kHz and the unity-gain frequency. The bench then writes the header and runs
three testbenches in Icarus, the last of them shared with the logic bench.

The current leaving V03 per volt at PG is not that of XC4 alone. On the extracted core at tt it
reads 2.3 pF up to 3 MHz and falls to XC4's 1.35 pF near 60 MHz, while the current leaving PG per
volt at V03 stays at 1.35 pF, so some path outside the model's nodes, through the replica's drain
DR, which follows PG with a gain near 11, adds to it. The fit takes one capacitance for both
directions, which came out at 1.64 pF with -0.11 pF left at PG. Their sum matches the PG node, and
the model's unity-gain frequency and PSRR agree with the core's (`make model CORNER=tt` on the
circuits of `c725b26`).

| testbench | what it does |
|---|---|
| `model/loop_gain_tb.sv` | the model's supply current once settled in regulation, then the closed loop with sine tones of 5 to 112 MHz at `vin`, from which the model's loop gain and its unity-gain frequency follow |
| `model/trim_sweep_tb.sv` | `rtl/sar_logic.sv` searches 6301 offsets across the span from the correction of code 0 to that of code 63, each decision taken from the table, the half-step, the DC gain and the threshold |
| `benches/logic_tb.sv` | the logic bench's testbench with this corner's header: `rtl/sar_logic.sv` and the model calibrate at codes 0, 32 and 63, with EN 0.1 us after a CLK edge, and OUT is checked against VREF at every step for 20 us after DONE |

| figure | meaning | row |
|---|---|---|
| `ugb_error_pct` | magnitude of the error of the model's unity-gain frequency in Icarus against the extracted core's loop gain | `model_agreement`, at most 15 % |
| `trim_residual_uv` | worst closed-loop residual of the offset sweep | `trim_residual` (project row), at most 600 uV |
| `cal_time_us` | latest DONE after EN of the three calibrations | `model_calibration_time` (project row), at most 500 us |

The bench also prints the fit's own figures (`fit_error_pct`, the six open-loop poles, the least
damping, the PSRR of the core and of the model at 1 MHz, the mean step, the half-step and the DNL),
the quiescent supply current of the circuit and of the model (`supply_ma`, `model_supply_ma`) and
its time. It exits nonzero when a simulation, the fit or a testbench fails, or when OUT leaves
1 mV of VREF after DONE.

## Logic bench

The command bench `logic` (`tools/logic_bench.py`) runs the SAR logic around the model with the
committed tt header in Icarus. `benches/logic_tb.sv` calibrates once for each of the 64 codes, with
the offset a fifth, a half or four fifths of the way across the span of offsets for which that code
is the nearest. In the run of commit `92e86bc` every offset lay at least 72.8 uV (0.19 of a step)
from a transition. EN is held low across at least one CLK edge and rises at a delay after a rising
edge of CLK that moves with the offset, and in one calibration of eight EN falls for 7.5 us in
mid-search and rises again. A calibration fails when DONE comes later than 500 us after the last
rise of EN, when the code is not the nearest, or when the residual 20 us after DONE exceeds half the
mean step plus the table's DNL. `benches/logic_reset_tb.sv` starts with every register and EN
unknown, drives EN low from time zero, releases it at seven phases of CLK (at and next to both
edges), and counts the outputs that are unknown at any check, every microsecond, from 1 ns after
time zero until two periods after DONE. The bench prints `failures` and `unknown_outputs`.

## SAR logic flow

The SAR logic is taken through the stock OpenROAD flow in `$FLOW_HOME` on the ihp-sg13g2 platform
by `make flow` (`tools/flow.py` with the configuration, constraints and scripts of `flow/`), which
is also the command bench `flow` of `signoff/vilnestbuffer.toml`. The flow repairs the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the kit's sg13g2_stdcell Liberty together,
with a hold margin of 0.1 ns. The logic is timed at a 20 ns clock, because at the 50 us clock of
use no setup path could fail, with derates of 0.95 early and 1.05 late. EN and CMP arrive 0.5 to
4 ns after the clock edge and the outputs leave 4 ns before the next one into 10 fF, each through
a kit buffer. The flow's own `make lvs` is not run. The flow needs Yosys, OpenROAD and KLayout
on the path and the OpenROAD flow scripts with the ihp-sg13g2 platform under `$FLOW_HOME`.

After the flow, OpenROAD loads the final database, the extracted parasitics and one corner's
Liberty at a time, and prints the worst setup and hold slack. Violations are the detailed
router's DRC markers, the nets that fail the antenna check, and the nets without wires.

| figure | limit | result |
|---|---|---|
| worst setup slack | at least 0 ns | 14.698 ns (slow corner) |
| worst hold slack | at least 0 ns | 0.126 ns (fast corner) |
| routing DRC, antenna and unrouted nets | at most 0 | 0 |

The figures are from the flow bench of the CI run on commit `92e86bc`, with 16 registers and 2
flow threads, and `make flow` gave the same figures in about 60 s.

## Use

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, KLayout, Python 3 with numpy,
scipy, pytest, matplotlib, gdstk and the klayout module (`requirements.txt`), the IHP SG13G2 kit
under `$PDK_ROOT`, and the `signoff` command. The project cannot be signed off without `signoff`,
which runs DRC, LVS and extraction and judges every figure against the specification. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

Run the whole circuit from enable through calibration into regulation:

    make cal CORNER=tt

On a fresh clone this first draws the core into `build/layout/ngcc_amp.gds` (about 90 s), because
every bench simulates its extraction. It took 3 min 25 s in all at tt on a fresh clone of
`6e05eab`, beside the yield run. `tests/test_make.py` checks on a fresh clone that `make -n cal`
and `make sim` draw every block's layout first.

Build everything, run the tests and the whole sign-off:

    make test

Other targets:

| target | what it does |
|---|---|
| `make gmid` | gm/ID, fT and gds tables of sg13_lv MOS at tt into `build/gmid/` |
| `make size F='1 2 5 7'` | Gm_i and Cm_i for GB = 30 MHz and 10 pF, the ideal margins and least closed-loop damping; fails unless f4 > f2 and f4 > f2/(1 - f1/f3) |
| `make sim CORNER=ss_cold VDD=1.08 T=85` | the openloop, loopgain, psrr and step benches at one corner |
| `make rtl` | the SAR logic and its d_cosim wrapper compiled for Icarus |
| `make pytest` | the tests of the sizing, measurement, fit, record and bench code, the logic's enable-phase test and the bench targets on a fresh clone |
| `make plot` | redraws `doc/calibration_tt.png` from the record of `make cal CORNER=tt` |
| `make model CORNER=tt` | the model bench at one corner; at tt it also writes the header into `model/tt/` |
| `make logic` | the logic bench and reset test on the model with the committed tt header |
| `make layout` | draws the core into `build/layout/ngcc_amp.gds` and prints its area |
| `make extract` | the core's extraction by `signoff extract` |
| `make rules` | LU.b and the wide-metal spacing on the core's GDS |
| `make crossings` | the supply and temperature crossings and the passives against the transistors, outside CI, into `doc/crossings.md` |
| `make yield` | the offset bench with 300 mismatch samples at ss_cold and ff_hot side by side, outside CI, into `doc/yield.md` |
| `make flow` | the SAR logic through the stock OpenROAD flow into `build/flow/`, with its worst slack and violations |
| `make corners` | the openloop, loopgain, psrr and step benches at the five corners in one run, `JOBS` at a time |
| `make noise` | the output-noise estimate of the follower at tt (`benches/noise.sp`), outside the sign-off run |
| `make regulation` | line and load regulation and supply current at the five corners (`benches/regulation.sp`), outside the sign-off run, into the Regulation section of `doc/datasheet.md` |
| `make plots` | the datasheet plots from the sign-off run, `make noise` and `make yield`, or from the run that `SHEET_RUN` and `SHEET_COMMAND` name |
| `make characteristics` | the characteristics table of `doc/datasheet.md` from the `values.csv` and `table.md` of `SHEET_RUN` |

## Layout of the project

| folder | content |
|---|---|
| `spice/` | one subcircuit a block and the analog top level |
| `rtl/` | SAR logic and its d_cosim wrapper |
| `model/` | real-number model, its Icarus testbenches and the committed tt header |
| `flow/` | OpenROAD flow configuration, constraints and report script of the SAR logic |
| `benches/` | ngspice testbenches, one a figure group |
| `layout/` | the core's drawing script, its PCell helper and the rule script |
| `tools/` | sizing, gm/ID, measurement and record code |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | datasheet, design review, recorded runs, design notes and plots |
