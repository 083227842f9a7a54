# Stage parameters of the model from node voltages

## Failure

The first fit of the node equations used the closed loop, a voltage injected at the loop break and test currents into N1B and OUT only. It returned Gm2 of -11 uS, a negative Gmf1 and an output conductance of 2.8 mS, and the fitted loop crossed unity at 38 MHz against 31.6 MHz for the extracted core.

## Cause

The equations of V02 and V03 carry no known current, so their scale came only through Cm2 and Cm3 in the OUT equation. In the integrator region s Cm2 V02 is nearly proportional to V1, the same as the Gmf2 term, so the fit could trade one for the other. With the loop closed, the input of Gm1 and Gmf1 was nearly minus OUT in every run but one, which tied Gmf1 to the output conductance in the same way.

## Fix

The bench brings V02 and V03 out to ports of a copy of the core's subcircuit, written from the netlist under test, and injects a test current into each of the four nodes in turn. The loop is opened for AC (1 GH and 1 F at the break, as in the open-loop bench) while it stays closed at DC. The four responses give the node admittance matrix at every frequency, the drive run gives the Gm1 and Gmf1 column, and the conductances and capacitances are fitted from its real and imaginary parts. The fitted loop then crosses unity within 1 % of the core at every corner.

## Run

Scratch AC decks at tt in both arrangements, and equation-error and admittance fits of their tables in Python.
