# Step measure took its final value inside the tail

## Failure

The settling rows read 159.8 ns at ff_hot (10 pF) and 159.7 ns (22 pF), under the 200 ns stretch
limit, and 143.6 and 225.6 ns at tt and ss_hot. With the same testbench run 10 us past the step,
the band about the steady state gave 244.8 ns at ff_hot, over the limit.

## Cause

The testbench ended 1.1 us after the VREF step, and the measure took the final value as the mean of
the last 50 ns. After the fast edge OUT carries a tail of about 100 uV, the trim correction
following VREF with the 0.3 us of the DAC's unit reference (`trim-correction-follows-vref.md`). At
ff_hot OUT lay 98 uV above its steady state 0.1 us after the step, 97 uV at 0.25 us, 42 uV at
0.5 us, 5 uV at 1.1 us and 0.2 uV at 2 us. The mean of the last 50 ns was 5.7 uV high, so the band
was placed that far off the steady state, and with the tail lying near the band's edge from 0.1 to
0.25 us those few microvolts moved the figure by 85 ns. The measure's guard only asked that the
last 50 ns move by less than the whole band, and within 50 ns the tail moved by 1 uV.

## Fix

The testbench runs 4 us past the step, over ten times the tail, at a 0.5 ns time step. The measure
takes the final value as the mean of the last microsecond and fails when that microsecond moves by
more than 1 % of the band. A test of the measurement has a fast edge with a 150 uV tail of 0.3 us,
whose settling time is known, and a record 1.1 us long of it now fails.

No circuit was changed. The settling rows are stretch rows and stay listed in `signoff/pending`.

## Run

The ff_hot testbench of `signoff sim signoff/vilnestbuffer.toml step --corner ff_hot` on commit
`8a09e36`, run again by hand to 10.1 us at a 0.5 ns time step. OUT moved by less than 0.01 uV from
3 us after the step on, a record to 4.1 us gave the same 244.8 ns, and a 0.25 ns time step moved
it by 0.02 ns. With the fix, `signoff run signoff/vilnestbuffer.toml` on commit `e1bd884` read
146.3 ns at tt, 129.4 to 129.9 ns at ss_cold, 242.3 ns at ss_hot, 135.4 ns at ff_cold and 244.8
to 245.3 ns at ff_hot, with 10 and 22 pF (`doc/runs.rst`).
