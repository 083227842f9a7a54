open-loop gain of the NGCC amplifier, loop closed at DC through 1 GH, trim at mid-code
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

* loop break
lbreak feedback inn 1g
cbreak inn drive 1
vac drive 0 dc 0 ac 1

rload out 0 10k
cload out 0 10p

.control
ac dec 10 0.1 1g
let gain = db(v(out) / v(inn))
let gain_dc = gain[0]
echo "gain_db = $&gain_dc"
.endc
.end
