# Stage-2 input at the diode's current per um

## Failure

With the Gm2 input XM6 and its twin XM10 at 18/1 um in three 6 um fingers, the length and finger width of the first-stage diode XM4, and the Gm2 sink XM9 at 18 um, XM6 carried 86 uA, 1.02 times XM4's current per um at tt. The systematic offset at mid-code, with the temperature swept from -40 to 85 C, still moved by -2.7 uV/C at tt and by -3.8 uV/C at ff_hot, 480 uV over the range at ff_hot, against -16.4 uV/C at tt before the change.

## Cause

XM6 has P2, about 0.62 V, across it, and XM4 has its own gate voltage, about 0.4 V. Drain-induced lowering of XM6's threshold puts N1B below N1A at equal current per um, and the gap grows with temperature. The ratio of the two currents also moves with the corner, because XM4 takes half of a tail on VBP and XM9 is a sink on VBN: XM6's current per um against XM4's is 1.15 at ss_cold and 0.94 at ff_hot when it is 1.02 at tt.

## Fix

XM9 has 11 fingers of 2 um (22/1 um, about 110 uA at tt), so XM6 carries about a quarter more per um than XM4 at tt (1.26), 1.41 at ss_cold and 1.16 at ff_hot. N1B then sits about 15 mV above N1A at tt, and the gap moves by 1.3 mV from -40 to 85 C (6.4 mV at equal current per um, 49 mV before the change), so the trim takes out the systematic offset once and it holds. The drift at mid-code is +0.5, +1.7 and -0.6 uV/C at tt, ss_cold and ff_hot. With the core extracted and the final code held, the offset bench reads 97 and 43 uV at -40 and 85 C at tt (961 and -991 uV before), 55 and -81 uV at ss_cold, and -60 and -135 uV at ff_hot. XM7 and XM8 grow to 16/0.3 um with the current, which keeps the mirror pole, and Gm2 is 1.02 mS at tt (0.99 mS before).

## Run

Follower operating-point deck of the schematic with the trim at mid-code and `dc temp -40 85 125`, at tt, ss_cold and ff_hot, with XM9 at 9, 10 and 11 fingers; then `signoff sim signoff/vilnestbuffer.toml offset --corner tt,ss_cold,ff_hot --samples 0` on the extracted core.
