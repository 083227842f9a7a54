# vilnestbuffer

vilnestbuffer is a self-calibrating 0.3 V reference buffer for power-management chips on IHP
SG13G2. It drives 10 kOhm in parallel with 10 pF from a single 1.08 to 1.32 V supply, over -40 to
85 C, with a unity-gain bandwidth above 20 MHz. The amplifier is a four-stage nested Gm-C (NGCC)
design after "A high-frequency and low-voltage CMOS amplifier" (Doicaru and Serban, section
Implementation of NGCC topology) and You, Embabi and Sanchez-Sinencio, "Multistage amplifier
topologies with nested Gm-C compensation" (IEEE JSSC, vol. 32, no. 12, 1997). Simple gain stages
give more than 100 dB without cascodes, and feedforward twins Gmf_i = Gm_i cancel the numerator
zeros, so the loop is all-pole and its margins follow from the four stage frequencies
(F = 1 2 5 7 at GB = 30 MHz). At power-up a SAR search trims the input offset through a 6-bit
current DAC into the first-stage loads and reads the open-loop amplifier through an inverter pair.
The code is held as logic, so nothing is stored on a capacitor and no clock runs after calibration.

Every analog block is hand-written SPICE on sg13_lv MOS and cap_cmim, and the SAR logic is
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
 IBIAS ── bias_tree ── VBP, VBN ────┘      │ N1A, N1B          │
                       VBD ─── trim_dac ───┘                   │
                                 ▲ T0..T5, CAL                 │
 CLK, EN ──► sar_logic ──────────┘      CMP ◄── out_detector ◄─┘
```

| block | file | ports |
|---|---|---|
| bias_tree | `spice/bias_tree.spice` | VDD VSS IBIAS EN VBP VBN VBD |
| ngcc_amp | `spice/ngcc_amp.spice` | VDD VSS INP INN OUT N1A N1B VBP VBN |
| trim_dac | `spice/trim_dac.spice` | VDD VSS VBD CAL T0..T5 N1A N1B |
| cal_switch | `spice/cal_switch.spice` | VDD VSS CAL VREF OUT INN |
| out_detector | `spice/out_detector.spice` | VDD VSS CAL IN CMP |
| sar_logic | `rtl/sar_logic.sv` | clk en cmp trim[5:0] cal done |
| analog top level | `spice/vilnestbuffer.spice` | VDD VSS VREF IBIAS EN CAL T0..T5 OUT CMP |

IBIAS takes 10 uA from the system and sits one NMOS gate-source voltage above VSS, so the
system's source keeps at least 0.4 V (the project row `ibias_headroom`). Every bench feeds it from
a kit PMOS mirror outside the IP. EN low holds the logic in reset with CAL high and TRIM at
100000 and turns the bias off. After EN rises it passes a two-stage synchroniser on the 20 kHz
CLK, which is also the settling wait, and the logic judges bits 5 down to 0, each a full period
after it was set. A trial bit is kept while CMP is high. After bit 0, CAL falls, the loop closes
and the detector powers down, and DONE rises one period later.

## Results

Every figure below comes from the first whole CI run with the drawn core, `.ci/run` on a clean
clone of commit `b4666e1`, with the core extracted from its layout (`parasitics = "c"`) and the
bias tree, trim DAC, calibration switch and detector as schematics with estimated wire loads.
Because those blocks are schematics, the sign-off command reports the buffer's rows as "met on the
schematic". The run covered tt, ss_cold, ss_hot (1.08 V, -40 and 85 C, worst-case passives),
ff_cold and ff_hot (1.32 V, best-case passives), with 20 mismatch samples a corner for the offset
and 3 for calibration. The core's own row and the crossings, the yield run and the schematic
figures are in `doc/runs.rst`.

| figure | limit | tt | worst (corner) |
|---|---|---|---|
| open-loop DC gain | at least 80 dB | 102.1 dB | 99.5 dB (ff_hot) |
| unity-gain bandwidth | at least 20 MHz | 31.6 MHz | 24.4 MHz (ss_hot) |
| phase margin | at least 45 deg | 58.4 deg | 57.2 deg (ff_cold) |
| gain margin (project row) | at least 6 dB | 9.4 dB | 8.6 dB (ff_cold) |
| PSRR at 1 MHz | at least 20 dB (40 dB stretch) | 48.4 dB | 44.6 dB (ss_hot) |
| settling to 0.1%, 0.25 to 0.35 V (stretch) | at most 200 ns | 30.7 ns, 8.8% overshoot | 38.8 ns (ss_hot) |
| offset after trim | at most 600 uV | 181 uV | 198 uV (ss_hot) |
| offset before trim (stretch) | at most 8000 uV | 4710 uV | 6649 uV (ss_cold) |
| calibration done and OUT within 1 mV | at most 500 us | 449.9 us | 449.9 us (every run) |
| output error after calibration | at most 1000 uV | 108 uV (3 samples), 21.6 uV nominal | 260 uV (ss_hot) |
| supply current while regulating | at most 2.0 mA | 1.75 mA | tt only |
| IBIAS headroom (project row) | at least 0.4 V | 0.78 V | 0.60 V (ss_cold) |
| trim span towards code 0 (project row) | at least 8 mV | 12.1 mV | 9.9 mV (ss_cold) |
| trim span towards code 63 (project row) | at least 8 mV | 11.8 mV | 9.6 mV (ss_cold) |

The core alone as a follower (bench `core` of `signoff/ngcc_amp.toml`, the whole core extracted)
reached 24.4 MHz at ss_hot and 42.5 MHz at most in the same run, with zero DRC errors and an LVS
match. The offset bench with 300 mismatch samples at ss_cold and ff_hot (`make yield`) gave at
most 238 uV after trim and final codes 16 to 56 (`doc/yield.md`). Every row was met at the four
crossings of `make crossings` (`doc/crossings.md`).

![Start-up of the whole buffer at tt](doc/calibration_tt.png)

The plot shows EN, the six trials, CAL falling and DONE rising in the first mismatch sample of
`make cal CORNER=tt` on commit `b4666e1`, with the extracted core. It is generated by
`make plot` (`tools/plot_calibration.py`) from that run's record.

## Drawn core

![The drawn NGCC core](doc/layout.png)

`layout/ngcc_amp.py` places the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim), made by
KLayout in a batch run one PCell at a time with the sizes of `spice/ngcc_amp.spice`, and wires
them with straight paths and vias. It writes
`build/layout/ngcc_amp.gds` and prints the core's area, 125.7 um by 88.8 um (0.0112 mm2). Cm1 to
Cm3 stand in a row with their bottom plates on the OUT bus. The Gm1 pair and the Gmf1 pair are
common-centroid arrays, each in an n-well of its own tied to its own tail. The mirrors are
interdigitated with dummies, and Gm4 and the output source are wide finger arrays beside the OUT
bus. Every port is labelled on metal in the top cell.

The core has its own sign-off configuration `signoff/ngcc_amp.toml`: zero DRC errors, an LVS match
against `spice/ngcc_amp.spice`, which holds no estimated wire loads, and the unity-gain bandwidth
of the extracted core alone as a follower (bench `core`). `layout/rules.py` measures two of the
kit's rules that the project checks itself on the GDS, LU.b (every N+ area outside a well within
20 um of a substrate tie) and the wide-metal spacing, and exits nonzero on any violation. The
picture is drawn by `tools/plot_layout.py` from the GDS of `make layout`.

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

The figures are from `make flow` on this configuration, with 16 registers, 2 flow threads and
about 60 s for the flow.

## Use

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, KLayout, Python 3 with numpy,
scipy, pytest, matplotlib, gdstk and the klayout module (`requirements.txt`), the IHP SG13G2 kit
under `$PDK_ROOT`, and the `signoff` command. The project cannot be signed off without `signoff`,
which runs DRC, LVS and extraction and judges every figure against the specification. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`.

Run the whole circuit from enable through calibration into regulation:

    make cal CORNER=tt

Build everything, run the tests and the whole sign-off:

    make test

Other targets:

| target | what it does |
|---|---|
| `make gmid` | gm/ID, fT and gds tables of sg13_lv MOS at tt into `build/gmid/` |
| `make size F='1 2 5 7'` | Gm_i and Cm_i for GB = 30 MHz and 10 pF, the ideal margins and least closed-loop damping; fails unless f4 > f2 and f4 > f2/(1 - f1/f3) |
| `make sim CORNER=ss_cold VDD=1.08 T=85` | the openloop, loopgain, psrr and step benches at one corner |
| `make rtl` | the SAR logic and its d_cosim wrapper compiled for Icarus |
| `make pytest` | the tests of the sizing, measurement and search code and the logic's enable-phase test |
| `make plot` | redraws `doc/calibration_tt.png` from the record of `make cal CORNER=tt` |
| `make layout` | draws the core into `build/layout/ngcc_amp.gds` and prints its area |
| `make extract` | the core's extraction by `signoff extract` |
| `make rules` | LU.b and the wide-metal spacing on the core's GDS |
| `make crossings` | the supply and temperature crossings and the passives against the transistors, outside CI, into `doc/crossings.md` |
| `make yield` | the offset bench with 300 mismatch samples at ss_cold and ff_hot, outside CI, into `doc/yield.md` |
| `make flow` | the SAR logic through the stock OpenROAD flow into `build/flow/`, with its worst slack and violations |

## Layout of the project

| folder | content |
|---|---|
| `spice/` | one subcircuit a block and the analog top level |
| `rtl/` | SAR logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one a figure group |
| `layout/` | the core's drawing script, its PCell helper and the rule script |
| `tools/` | sizing, gm/ID, measurement and record code |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | design review, recorded runs and design notes |
