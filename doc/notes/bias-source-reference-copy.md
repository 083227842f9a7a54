# Source reference copy in the bias tree

## Failure

In the first bias tree the PMOS reference diode on VBP took its 10 uA from a plain NMOS copy (w=2u l=1u) of the VBN reference. The reference current came out 10.64 uA at tt, 11.41 uA at ff_cold and 11.29 uA at ff_hot, so every PMOS source in the amplifier ran 6 to 14 % high. At ss_cold it was 1.7 % low.

## Cause

The copy's drain sits on VBP, at VDD less one PMOS gate voltage (0.61 V at tt, 0.79 V at ff_hot), while the VBN diode sits at its own gate voltage (0.36 to 0.48 V). Drain-induced barrier lowering in the 1 um NMOS turns that difference into the error above. It grows with VDD, so the fast corners are worst.

## Fix

IBIAS now enters through a diode-connected cascode stacked on the VBN diode, and the copy carries a twin of that cascode with its gate on IBIAS. The copy's drain is held at VBN, and the reference current is 9.97 uA at tt, 10.01 and 10.03 uA at ff_cold and ff_hot, 9.76 uA at ss_cold and 9.85 uA at ss_hot. At the slow corners VBP falls below VBN, the cascode leaves saturation and the small residual error remains. The cost is the IBIAS pin voltage, which rises to VBN plus one gate voltage (0.61 V at ff_hot, 0.91 V at ss_cold).

## Run

Bias tree operating-point deck with IBIAS at 10 uA and the tree's reference currents printed, at tt, ff_cold and ff_hot (failing) and then at all five corners.
