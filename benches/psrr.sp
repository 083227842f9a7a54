supply rejection of the unity-gain follower, AC on VDD
.include spice/vilnestbuffer.spice
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 0.2
.include benches/ibias_source.inc
vreference reference 0 {vref}
rreference reference vref 1k

.include benches/regulating.inc

xbuffer vdd 0 vref ibias en cal t0 t1 t2 t3 t4 t5 out cmp vilnestbuffer
xcmp cmp_buffered cmp vdd 0 sg13g2_buf_1
rload out 0 10k
cload out 0 10p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
let supply_gain = v(out) / v(vdd)
wrdata psrr.txt supply_gain
.endc
.end
