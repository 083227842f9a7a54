supply current of the buffer with EN low, from a transient
.include spice/vilnestbuffer.spice
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vreference reference 0 {vref}
rreference reference vref 1k

* The system's bias source hangs on a supply of its own, so that vsupply carries the IP's
* VDD pin alone. Its 10 uA flows to VSS through the IBIAS clamp while EN is low.
vsystem system 0 {vdd}
isystem bias_gate 0 10u
xmbias_diode bias_gate bias_gate system system sg13_lv_pmos w=4u l=2u
xmbias_copy ibias bias_gate system system sg13_lv_pmos w=4u l=2u

* logic levels of the SAR logic in reset: EN low, CAL high, trim at 100000
ven en_drive 0 0
ren en_drive en 1k
vcal cal_drive 0 {vdd}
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
tran 10n 20u
meas tran supply_avg avg i(vsupply) from=10u to=20u
meas tran out_max max v(out) from=10u to=20u
let powerdown = -supply_avg * 1e6
let out_level = out_max * 1e3
echo "powerdown_ua = $&powerdown"
echo "out_mv = $&out_level"
.endc
.end
