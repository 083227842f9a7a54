# IBIAS pin above the reach of a real source

## Failure

With the bench's ideal 10 uA source replaced by a kit PMOS mirror from VDD (w=4u l=2u, diode and copy), the first bias tree held the IBIAS pin at VBN plus one gate voltage. At ss_cold the pin sat near 0.91 V of the 1.08 V supply, the copy left saturation, and the source reference carried 8.58 uA instead of 9.76 uA, so every source and sink of the amplifier ran 12 % low.

## Cause

The input branch stacked a diode-connected cascode (XMci) on the VBN diode so that its gate could bias the cascode of the source reference copy. The pin therefore needed two gate voltages, and a PMOS source with a sensible overdrive cannot work from the 0.17 V that was left.

## Fix

IBIAS now drives the VBN reference diode alone and sits at one NMOS gate voltage (0.36 V at ff_hot to 0.48 V at ss_cold). An NMOS (XMlink) gated by EN passes the diode voltage to the VBN port without current. The cascode of the source reference copy takes its gate from a branch of its own, fed from IBIAS through a PMOS diode that is not VBP, so the tree has no loop that could rest at zero current. The bias bench prints the headroom of the source (0.60 V at ss_cold), and a project row holds it at 0.4 V or more at every corner.

## Run

Bias operating-point deck of the regulating follower fed through the kit PMOS mirror, at all five corners with the old tree (failing at ss_cold) and the new one, then `signoff sim signoff/vilnestbuffer.toml bias` at every corner.
