line and load regulation and supply current of the regulating follower, trim held at mid-code
.include spice/vilnestbuffer.spice
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
.include benches/ibias_source.inc
vreference reference 0 {vref}
rreference reference vref 1k

* enabled, CAL low, trim at 100000, EN and T5 on the swept supply as the logic drives them
een en_drive 0 supply 0 1
ren en_drive en 1k
vcal cal_drive 0 0
rcal cal_drive cal 1k
et5 t5_drive 0 supply 0 1
rt5 t5_drive t5 1k
vlow low 0 0
rt0 low t0 1k
rt1 low t1 1k
rt2 low t2 1k
rt3 low t3 1k
rt4 low t4 1k

* The VDD pin has an ammeter of its own, so the testbench's bias mirror and the CMP buffer, which
* also hang on vdd, are not part of the supply current.
vpin vdd vdd_pin 0
xbuffer vdd_pin 0 vref ibias en cal t0 t1 t2 t3 t4 t5 out cmp vilnestbuffer
xcmp cmp_buffered cmp vdd 0 sg13g2_buf_1
rload out 0 10k
cload out 0 10p

* load current drawn from OUT, negative while it is pushed into OUT
iload out 0 0

.control
* supply current at the corner's supply
op
let corner_supply = v(supply)
let corner_current = i(vpin) * 1e3
echo "supply_v = $&corner_supply"
echo "supply_ma = $&corner_current"

* line regulation
dc vsupply 1.08 1.32 0.01
let line_supply = v(supply)
let line_out = v(out)
let line_current = i(vpin)
let last = length(line_out) - 1
let line = (line_out[last] - line_out[0]) / (line_supply[last] - line_supply[0]) * 1e6
let low_current = line_current[0] * 1e3
let high_current = line_current[last] * 1e3
let steepest = 0
let k = 0
while k lt last
  let slope = (line_out[k + 1] - line_out[k]) / (line_supply[k + 1] - line_supply[k]) * 1e6
  if abs(slope) gt abs(steepest)
    let steepest = slope
  end
  let k = k + 1
end
echo "line_regulation_uv_v = $&line"
echo "line_slope_max_uv_v = $&steepest"
echo "supply_low_ma = $&low_current"
echo "supply_high_ma = $&high_current"

* load regulation, positive when OUT falls as the load draws more
dc iload -200u 200u 10u
* the sweep's own scale, quoted for its minus sign
let load_current = "i-sweep"
let load_out = v(out)
let last = length(load_out) - 1
let load = (load_out[0] - load_out[last]) / (load_current[last] - load_current[0]) * 1e3
let steepest = 0
let k = 0
while k lt last
  let slope = (load_out[k] - load_out[k + 1]) / (load_current[k + 1] - load_current[k]) * 1e3
  if abs(slope) gt abs(steepest)
    let steepest = slope
  end
  let k = k + 1
end
echo "load_regulation_uv_ma = $&load"
echo "load_slope_max_uv_ma = $&steepest"
.endc
.end
