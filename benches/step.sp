follower step from vref - 50 mV to vref + 50 mV through the reference source impedance
.include spice/vilnestbuffer.spice
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
.include benches/ibias_source.inc
vreference reference 0 pwl(0 {vref-0.05} 100n {vref-0.05} 101n {vref+0.05})
rreference reference vref 1k

.include benches/regulating.inc

xbuffer vdd 0 vref ibias en cal t0 t1 t2 t3 t4 t5 out cmp vilnestbuffer
xcmp cmp_buffered cmp vdd 0 sg13g2_buf_1
rload out 0 10k
cload out 0 {cload}
.param cload=10p

.control
set wr_singlescale
set wr_vecnames
save out
* the trim correction follows vref with a 0.3 us tail, so run 4 us past the step and take the
* final value from the last microsecond, where it is the steady state
tran 0.5n 4.1u
wrdata step.txt v(out)
.endc
.end
