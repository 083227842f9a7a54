# Calibration operating point at ss_cold

## Failure

With the reworked bias tree, the calibration bench at ss_cold failed before its transient began in one of three mismatch samples, and in two of three after the next change. Gmin stepping, source stepping and the transient operating point all stopped with 'timestep too small', and every node read nan. The nominal circuit ran, and so did every sample at the other four corners.

## Cause

At time zero EN is low, so the bias tree is off, VBP sits at VDD and VBN at VSS, and every stage node of the amplifier, the DAC switch nodes and the detector's gated supply (vdd_det) hang on leakage alone. At -40 C that leakage is so small that the solver has nearly no conductance to those nodes, and whether it converges depends on the mismatch draw. The first microsecond of the bench deck, repeated over 40 draws at ss_cold, failed in 6 draws with the netlists before this change and in 7 with the new ones. The other corners passed every draw, and no draw failed once the nodes had a path to ground. The first tree joined VBN to the IBIAS diode through an rsil, and the r3_cmc model warned about its internal nodes in the failing draw. That was a symptom, since an NMOS link failed in other draws at the same rate.

## Fix

The calibration bench sets `.options rshunt=1e12`, a 1 TOhm shunt from every node to ground, which draws at most about a picoampere. The same 40 draws, and 60 in all, then converged. The link from the IBIAS diode to VBN stayed an NMOS gated by EN (XMlink), which needs no resistor model with internal and thermal nodes and lets XMnoff hold VBN low while EN is low.

## Run

`signoff sim signoff/vilnestbuffer.toml calibration --corner ss_cold --schematic` (failing), then the first microsecond of its sample deck at seeds 1 to 40 or 60, at ss_cold and 20 draws at each other corner, with the old and new netlists, without the logic, with a pulldown on vdd_det or on the cascode-bias stack, and with the shunt. The bench was then run again at ss_cold and tt.
