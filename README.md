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
SystemVerilog. At this stage every figure comes from the schematic with estimated wire loads. The
core is not drawn yet.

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

IBIAS takes 10 uA from the system. EN low holds the logic in reset with CAL high and TRIM at
100000 and turns the bias off. After EN rises it passes a two-stage synchroniser on the 20 kHz
CLK, which is also the settling wait, and the logic judges bits 5 down to 0, each a full period
after it was set. A trial bit is kept while CMP is high. After bit 0, CAL falls, the loop closes
and the detector powers down, and DONE rises one period later.

## Results

Schematic with estimated wire loads. The tt column comes from the design runs named in the last
column, and the worst column from the first whole CI run (`.ci/run` on commit `2103d4d`) over tt,
ss_cold, ss_hot (1.08 V, -40 and 85 C, worst-case passives), ff_cold and ff_hot (1.32 V, best-case
passives), with 20 mismatch samples a corner for the offset and 3 for calibration. Recorded runs are in
`doc/runs.rst`.

| figure | limit | tt | worst (corner) | tt run |
|---|---|---|---|---|
| open-loop DC gain | at least 80 dB | 103.4 dB | 100.6 dB (ff_hot) | `make sim CORNER=tt` (openloop) |
| unity-gain bandwidth | at least 20 MHz | 27.4 MHz | 21.2 MHz (ss_hot) | `make sim CORNER=tt` (loopgain) |
| phase margin | at least 45 deg | 60.1 deg | 59.0 deg (ff_cold) | `make sim CORNER=tt` (loopgain) |
| gain margin (project row) | at least 6 dB | 10.2 dB | 9.3 dB (ff_cold) | `make sim CORNER=tt` (loopgain) |
| PSRR at 1 MHz | at least 20 dB (40 dB stretch) | 48.4 dB | 44.4 dB (ss_hot) | `make sim CORNER=tt` (psrr) |
| settling to 0.1%, 0.25 to 0.35 V (stretch) | at most 200 ns | 34.3 ns, 6.9% overshoot | 43.0 ns (ss_hot) | `make sim CORNER=tt` (step) |
| offset after trim | at most 600 uV | 170 uV (4 samples) | 216 uV (ff_hot) | `signoff sim signoff/vilnestbuffer.toml offset --corner tt --samples 4` |
| offset before trim (stretch) | at most 8000 uV | 4554 uV (4 samples) | 6519 uV (ff_hot) | same run |
| calibration done and OUT within 1 mV | at most 500 us | 449.9 us | 449.9 us (every run) | `make cal CORNER=tt` |
| output error after calibration | at most 1000 uV | 183 uV (3 samples), 76 uV nominal | 254 uV (ff_hot) | `make cal CORNER=tt` |
| supply current while regulating | at most 2.0 mA | 1.57 mA | tt only | `make cal CORNER=tt` |

The design runs were made between commits `d4bb26f` and `40e5b06`, whose circuit netlists in
`spice/` and `rtl/` equal those of `2103d4d`, with the offset bench of `09dfcd4`.

![Start-up of the whole buffer at tt](doc/calibration_tt.png)

The plot shows EN, the six trials, CAL falling and DONE rising in the first mismatch sample of
`make cal CORNER=tt`. It is generated by `tools/plot_calibration.py` from that run's record.

## Use

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with numpy, scipy, pytest
and matplotlib (`requirements.txt`), the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff`
command, which judges every figure against the specification. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item stands in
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

## Layout of the project

| folder | content |
|---|---|
| `spice/` | one subcircuit a block and the analog top level |
| `rtl/` | SAR logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one a figure group |
| `tools/` | sizing, gm/ID and measurement code |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | design review, recorded runs and design notes |
