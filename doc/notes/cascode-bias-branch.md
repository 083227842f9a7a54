# Cascode bias branch with a gate on ENB

## Failure

The first cascode bias for the source reference copy was a stack of two NMOS diodes (twins of XMcp and XMnref) fed by a PMOS with its gate on ENB (w=0.3u l=2u). Its current ran from 2.8 uA at ss_hot to 8.1 uA at ff_cold, the copy's drain (NP) sat 90 to 170 mV below VBN at tt and the slow corners, and the source reference fell to 9.32 uA at ss_hot and 9.67 uA at tt.

## Cause

A PMOS with its gate on ground carries a current set by the supply and the process, so the stack voltage, and with it the drain of the copy, follows the corner. The 1 um NMOS copy moves its current by 0.3 to 0.6 % for every 10 mV that its drain sits away from its reference.

## Fix

The branch now copies IBIAS at about 4 uA through XMnq into a PMOS diode of its own (XMpq), and XMpc feeds the stack from that diode. The stack runs at the same current density as the copy and its cascode, so NP follows VBN within 30 mV at tt and the fast corners. At ss_cold and ss_hot VBP falls to 0.44 to 0.45 V, which puts XMcp near triode and holds NP 65 to 75 mV below VBN, as in the first tree. The source reference carries 9.91, 9.66, 9.73, 10.06 and 10.07 uA at tt, ss_cold, ss_hot, ff_cold and ff_hot, within 1.2 % of the first tree with an ideal source.

## Run

Bias operating-point deck of the regulating follower with the kit PMOS mirror, at all five corners, for the ENB-fed branch (failing), a full-current copy branch and the final half-current one.
