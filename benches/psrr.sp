supply rejection of the unity-gain follower, AC on VDD
.include spice/vilnestbuffer.spice
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 0.2
ibias vdd ibias 10u
vreference reference 0 {vref}
rreference reference vref 1k

* logic levels at mid-code, regulating
ven en_drive 0 {vdd}
ren en_drive en 1k
vcal cal_drive 0 0
rcal cal_drive cal 1k
vt5 t5_drive 0 {vdd}
rt5 t5_drive t5 1k
vlow low 0 0
rt0 low t0 1k
rt1 low t1 1k
rt2 low t2 1k
rt3 low t3 1k
rt4 low t4 1k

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
