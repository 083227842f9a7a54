# Double clocking through the ADC bridge

## Failure

In the first d_cosim run of the SAR logic, the search ran twice as fast as intended. Each rising CLK edge judged two bits, CAL fell 200 us after EN instead of 400 us, and the final code was wrong (42 for an offset that should give 32).

## Cause

The adc_bridge had in_low at 0.3 VDD and in_high at 0.7 VDD. An input between the two is UNKNOWN, and a time point landed inside the clock edge, so the logic saw CLK go 0, x, 1. In Verilog both 0 to x and x to 1 are positive edges, so every flip-flop clocked twice.

## Fix

in_low and in_high are both set to VDD/2, so the bridge has no UNKNOWN band and every edge is seen once. Benches that feed the RTL through adc_bridge must do the same on every input, CMP and EN included, because an x on EN or CMP reaches the state just as easily.

## Run

Dev deck of the logic in d_cosim at tt with the behavioural comparator, offset 0.2 mV.
