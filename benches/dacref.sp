bias tree and output current servo from EN: the tail servo, the cascode gate, the DAC reference and the source's gate start and settle without ringing
.include spice/vilnestbuffer.spice
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
.include benches/ibias_source.inc
vreference reference 0 {vref}
rreference reference vref 1k

* regulating follower at mid-code, EN rising at 2 us after power-down
venable enable_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren enable_drive en 1k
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

* While EN is low the bias tree floats on leakage alone, so a 1 TOhm shunt on every node gives the
* solver a path.
.options rshunt=1e12

xbuffer vdd 0 vref ibias en cal t0 t1 t2 t3 t4 t5 out cmp vilnestbuffer
xcmp cmp_buffered cmp vdd 0 sg13g2_buf_1
rload out 0 10k
cload out 0 10p

.save v(xbuffer.xamp.pg) v(xbuffer.vbp) v(xbuffer.vbc) v(xbuffer.xbias.ts) v(xbuffer.xbias.tr) v(xbuffer.vbd) v(xbuffer.xbias.th) v(xbuffer.xbias.tl) v(vref) v(en)

.control
tran 5n 60u
* final values over the last 10 us
meas tran vbd_end avg v(xbuffer.vbd) from=50u to=60u
meas tran th_end avg v(xbuffer.xbias.th) from=50u to=60u
meas tran tl_end avg v(xbuffer.xbias.tl) from=50u to=60u
meas tran vref_end avg v(vref) from=50u to=60u
meas tran vbp_end avg v(xbuffer.vbp) from=50u to=60u
meas tran pg_end avg v(xbuffer.xamp.pg) from=50u to=60u
meas tran vbc_end avg v(xbuffer.vbc) from=50u to=60u
meas tran ts_end avg v(xbuffer.xbias.ts) from=50u to=60u
meas tran tr_end avg v(xbuffer.xbias.tr) from=50u to=60u
meas tran vbp_low min v(xbuffer.vbp) from=2u to=60u
meas tran vbd_low min v(xbuffer.vbd) from=2u to=60u
meas tran th_high max v(xbuffer.xbias.th) from=2u to=60u
meas tran vbd_ripple pp v(xbuffer.vbd) from=40u to=60u
* last times VBD, the servo's VBP and the source's gate leave a 1 mV band around their final values
let band = abs(v(xbuffer.vbd) - vbd_end) gt 1e-3
let servo_band = abs(v(xbuffer.vbp) - vbp_end) gt 1e-3
let gate_band = abs(v(xbuffer.xamp.pg) - pg_end) gt 1e-3
let t = time
let last = 0
let servo_last = 0
let gate_last = 0
let k = 0
while k lt length(t)
  if band[k] gt 0
    let last = t[k]
  end
  if servo_band[k] gt 0
    let servo_last = t[k]
  end
  if gate_band[k] gt 0
    let gate_last = t[k]
  end
  let k = k + 1
end
let settle = (last - 2e-6) * 1e6
let servo_settle = (servo_last - 2e-6) * 1e6
let servo_error = (ts_end - tr_end) * 1e3
let vbp_undershoot = (vbp_end - vbp_low) * 1e3
echo "servo_settle_us = $&servo_settle"
echo "vbp_v = $&vbp_end"
echo "vbp_undershoot_mv = $&vbp_undershoot"
echo "servo_error_mv = $&servo_error"
echo "vbc_v = $&vbc_end"
let gate_settle = (gate_last - 2e-6) * 1e6
echo "source_servo_settle_us = $&gate_settle"
echo "pg_v = $&pg_end"
let dv = (th_end - tl_end) * 1e3
let th_error = (th_end - vref_end) * 1e3
let undershoot = (vbd_end - vbd_low) * 1e3
let th_overshoot = (th_high - th_end) * 1e3
let ripple = vbd_ripple * 1e3
echo "dacref_settle_us = $&settle"
echo "vbd_v = $&vbd_end"
echo "vbd_undershoot_mv = $&undershoot"
echo "vbd_ripple_mv = $&ripple"
echo "dv_mv = $&dv"
echo "th_error_mv = $&th_error"
echo "th_overshoot_mv = $&th_overshoot"
.endc
.end
