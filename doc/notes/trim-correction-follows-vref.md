# Trim correction follows VREF

## Failure

With the DAC unit current taken from the replica of the input pair, the follower's step from 0.25
to 0.35 V settled to 0.1 % in 101 to 229 ns over the five corners, against 30.7 to 39.2 ns before.
At ff_hot it missed the specification's 200 ns stretch row, with 10 and 22 pF alike. After the
fast edge OUT crept by about -140 uV over the next microsecond at every corner (0.350552 V at
150 ns and 0.350414 V at 1.19 us at tt).

## Cause

The replica sees one fifteenth of the bias tree's copy of VREF, so the trim correction is a fixed
fraction of VREF by design, and a step of VREF scales it. The correction reaches its new value
through the VBD node, which carries the gates of the 64 long DAC units and of the 23-unit diode,
about 0.3 us at 1.75 uA. With the amplifier's VREF held and only the bias tree's VREF moved from
0.25 to 0.35 V, a DC sweep moved OUT by -132 uV at code 32, -38 uV at code 31 and +3315 uV at code
0 (about 104 uV a code, zero near code 30.6). The testbench regulates at code 32, so its slow tail
is about 1.4 steps of correction times a third, beyond the 100 uV band.

## Fix

None in the circuit. A trimmed part regulates at the code that cancels its own offset, and VREF is
a fixed 0.3 V in use, so the tail appears only when VREF itself steps. Slowing the bias tree's
copy of VREF would move the same tail beyond the testbench's record without removing it, and a
faster VBD needs several times its current. The datasheet gives the correction's dependence on
VREF, and the stretch rows stay listed in `signoff/pending`.

## Run

`signoff run signoff/vilnestbuffer.toml` on commit `3603ae7` (step testbench at the five corners,
10 and 22 pF), and a DC sweep of the bias tree's VREF alone at codes 0, 31 and 32 at tt.
