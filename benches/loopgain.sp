loop gain of the follower broken at INN behind S_fb, voltage and current injection
vsupply supply 0 {vdd}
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

xbias vdd 0 ibias en vbp vbn vbd bias_tree
xamp vdd 0 vref inn out n1a n1b vbp vbn ngcc_amp
xdac vdd 0 vbd cal t0 t1 t2 t3 t4 t5 n1a n1b trim_dac
xsw vdd 0 cal vref out feedback cal_switch
xdet vdd 0 cal out cmp out_detector
xcmp cmp_buffered cmp vdd 0 sg13g2_buf_1

* injection at the break, feedback side to amplifier side
vinject feedback inn dc 0 ac {ac_voltage}
iinject 0 inn dc 0 ac {ac_current}
.param ac_voltage=1 ac_current=0

rload out 0 10k
cload out 0 10p

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 10g
let vx = v(inn)
alterparam ac_voltage=0
alterparam ac_current=1
reset
ac dec 50 1 10g
let ix = i(vinject)

* combined loop gain of both injections, exact for any impedance at the break
let tv = -(ac1.vx + 1) / ac1.vx
let ti = -ix / (ix + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loopgain.txt loop
.endc
.end
