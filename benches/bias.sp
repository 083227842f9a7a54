headroom of the system bias source at the IBIAS pin, regulating follower
.include spice/vilnestbuffer.spice
vsupply supply 0 {vdd}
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
op
let headroom = v(vdd) - v(ibias)
let pin_level = v(ibias)
let vbp_level = v(xbuffer.vbp)
let vbn_level = v(xbuffer.vbn)
let supply = -i(vsupply) * 1e3
echo "ibias_headroom_v = $&headroom"
echo "ibias_v = $&pin_level"
echo "vbp_v = $&vbp_level"
echo "vbn_v = $&vbn_level"
echo "supply_ma = $&supply"
.endc
.end
