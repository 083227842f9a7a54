loop gain of the follower broken at INN behind S_fb, voltage and current injection
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
.include benches/ibias_source.inc
vreference reference 0 {vref}
rreference reference vref 1k

.include benches/regulating.inc

.include benches/broken_loop.inc
cload out 0 {cload}
.param cload=10p

* injection at the break, feedback side to amplifier side
vinject feedback inn dc 0 ac {ac_voltage}
iinject 0 inn dc 0 ac {ac_current}
.param ac_voltage=1 ac_current=0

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
