* the five blocks as in the top level, with V02, V03, PG and SO of the core brought out to ports, the
* loop broken at INN and the DAC's CAL on a net of its own
vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 0.2
* the blocks' own VDD pin, read apart from the system's bias source and the detector's copy
vpin vdd vdd_pin 0
.include benches/ibias_source.inc
vreference reference 0 {vref}
rreference reference vref 1k

xbias vdd_pin 0 ibias en vref vbp vbn vbc vbd bias_tree
xamp vdd_pin 0 vref inn out n1a n1b vbp vbn vbc en v02 v03 pg so ngcc_amp_stages
xdac vdd_pin 0 vbd cal_dac t0 t1 t2 t3 t4 t5 n1a n1b trim_dac
xsw vdd_pin 0 cal vref out feedback cal_switch
xdet vdd_pin 0 cal out cmp out_detector
xcmp cmp_buffered cmp vdd 0 sg13g2_buf_1
rload out 0 10k
cload out 0 10p

* logic levels, regulating
ven en_drive 0 {vdd}
ren en_drive en 1k
vcal cal_drive 0 0
rcal cal_drive cal 1k

* trim code along a Gray path from code 32 to code 33, bit 5 changing most often, then the
* half-step unit from path 63 to 64
* Each bit ramps over one unit of the path in eight sweep points, finely from 0.35 to 0.65 of the
* supply. A coarser step across the threshold of the DAC's own inverter lets the switch node
* collapse between two points, and Newton then falls back to a gmin stepping of a second or more.
.func parity(q) {q - 2 * floor(q / 2)}
.func ease(x) {2.8 * min(x, 0.125) + 0.4 * max(0, min(x, 0.875) - 0.125) + 2.8 * max(0, x - 0.875)}
.func toggle(x, w) {parity(floor(x)) + (1 - 2 * parity(floor(x))) * ease(max(0, min(1, (x - floor(x) - 1 + w) / w)))}
.func path_bit(u, half) {toggle((u + half) / (2 * half), 1 / (2 * half))}
vpath path 0 0
bt0 t0_drive 0 v = {vdd} * path_bit(v(path), 32)
bt1 t1_drive 0 v = {vdd} * path_bit(v(path), 16)
bt2 t2_drive 0 v = {vdd} * path_bit(v(path), 8)
bt3 t3_drive 0 v = {vdd} * path_bit(v(path), 4)
bt4 t4_drive 0 v = {vdd} * path_bit(v(path), 2)
bt5 t5_drive 0 v = {vdd} * (1 - path_bit(v(path), 1))
bhalf half_drive 0 v = {vdd} * max(0, min(1, v(path) - 63))
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k
rt4 t4_drive t4 1k
rt5 t5_drive t5 1k
rhalf half_drive cal_dac 1k

* loop break, closed for AC by altering lbreak and cbreak to nothing
vinject feedback middle dc 0 ac 0
lbreak middle inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 0
iinject 0 inn dc 0 ac 0

* test currents into the stage nodes
inode1 0 n1b dc 0 ac 0
inode2 0 v02 dc 0 ac 0
inode3 0 v03 dc 0 ac 0
inode4 0 out dc 0 ac 0
inode5 0 pg dc 0 ac 0
inode6 0 so dc 0 ac 0

* copy of the detector for its threshold
vlevel level 0 0
vcaltest caltest_drive 0 {vdd}
rcaltest caltest_drive caltest 1k
xdettest vdd 0 caltest level cmp_test out_detector
xcmptest cmp_test_buffered cmp_test vdd 0 sg13g2_buf_1
