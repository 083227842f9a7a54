loop gain of the core alone as a follower into 10 kOhm || 10 pF, broken at INN
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
.include benches/ibias_source.inc
vreference reference 0 {vref}
rreference reference vref 1k

.include spice/bias_tree.spice
.include spice/trim_dac.spice
.include benches/regulating.inc

xbias vdd 0 ibias en vref vbp vbn vbc vbd bias_tree
xamp vdd 0 vref inn out n1a n1b vbp vbn vbc en ngcc_amp
xdac vdd 0 vbd cal t0 t1 t2 t3 t4 t5 n1a n1b trim_dac
rload out 0 10k
cload out 0 10p

* injection at the break, output side to amplifier side
vinject out inn dc 0 ac {ac_voltage}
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
