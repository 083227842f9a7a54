# DAC switch load on N1A and N1B

## Failure

With steering switches of w=0.5u l=0.13u, the DAC loaded N1A with 34 fF at 30 MHz (22 fF at 300 MHz) at ff_hot, with every unit steered to that node and the node held at 0.45 V. The allowance is 30 fF a node. The same DAC showed 16 fF at tt and 10 fF at ss_cold.

## Cause

At ff_hot the wide switch of the top bit needs only 0.1 V of source-gate voltage above 0.45 V to pass its 2.1 uA, so it sits at the edge of triode. The drains of the 32 units and the wiring of that bit then appear on N1A through the switch instead of being hidden behind it.

## Fix

Every switch is now w=0.15u l=0.3u. The top bits keep 0.17 to 0.25 V across their switches at ff_hot and stay saturated. The load on the node that takes every unit is 19.9 fF at 30 MHz and 8.3 fF at 300 MHz at ff_hot, and 5.6 to 9.8 fF at 30 MHz at the other corners, with 3 fF of wire load included. The node that takes no unit sees 3.7 to 3.9 fF. The higher switch nodes move the mid-code transition by 0.05 to 0.1 LSB (against 0.02 to 0.05 LSB before), and the unit current still moves by less than 0.4 % with N1A or N1B between 0.3 and 0.7 V.

## Run

AC deck of the DAC with N1A and N1B held at 0.45 V at codes 0 and 63, CAL high and low, at ff_hot (failing) and then at all five corners.
