offset before and after trim, one mismatch sample, DC points at each code the search visits
.include spice/vilnestbuffer.spice
.param supply_level = {vdd}
vsupply supply 0 {supply_level}
rsupply supply vdd 0.2
.include benches/ibias_source.inc
vreference reference 0 {vref}
rreference reference vref 1k

* trim code and calibration mode, driven from the buffer's own supply as the logic drives them
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=1 cal=1
.csparam calibration_supply = {vdd}
een en_drive 0 supply 0 1
ren en_drive en 1k
ecal cal_drive 0 supply 0 {cal}
rcal cal_drive cal 1k
et0 t0_drive 0 supply 0 {t0}
rt0 t0_drive t0 1k
et1 t1_drive 0 supply 0 {t1}
rt1 t1_drive t1 1k
et2 t2_drive 0 supply 0 {t2}
rt2 t2_drive t2 1k
et3 t3_drive 0 supply 0 {t3}
rt3 t3_drive t3 1k
et4 t4_drive 0 supply 0 {t4}
rt4 t4_drive t4 1k
et5 t5_drive 0 supply 0 {t5}
rt5 t5_drive t5 1k

* With the core extracted the closed loop at code 0 found no operating point at ss with 1.32 V and
* -40 C. A 1 TOhm shunt on every node gives the solver a path and moves OUT by nanovolts.
.options rshunt=1e12

xbuffer vdd 0 vref ibias en cal t0 t1 t2 t3 t4 t5 out cmp vilnestbuffer
xcmp cmp_buffered cmp supply 0 sg13g2_buf_1
rload out 0 10k
cload out 0 10p

.control
* A corner whose supply lies inside the range also searches at both of its ends, and each code
* is read at the other end too.
let lowest = 1.08
let highest = 1.32
let searches = 1
if calibration_supply gt lowest + 1e-3
  if calibration_supply lt highest - 1e-3
    let searches = 3
  end
end
let search_supply = vector(3)
let search_supply[0] = calibration_supply
let search_supply[1] = lowest
let search_supply[2] = highest
let held_supply = 0
let supply_shift = 0
let mid_level = 0
let span_low = 0
let span_high = 0
let mid_cold = 0
let mid_hot = 0
let span_low_cold = 0
let span_low_hot = 0
let span_high_cold = 0
let span_high_hot = 0
let mid_lowest = 0
let mid_highest = 0
let span_low_lowest = 0
let span_low_highest = 0
let span_high_lowest = 0
let span_high_highest = 0
let search = 0
let level = 0
let code = 32
let weight = 32
let trial = 0
let trimmed = 0

while search lt searches
  let level = search_supply[search]
  alterparam supply_level = $&level
  alterparam cal = 1
  let code = 32
  let weight = 32
  let trial = 0

* six trials in calibration mode, keeping a bit while CMP is high, then the closed loop at the
* final code
  while trial le 6
    let b0 = code - 2 * floor(code / 2)
    let b1 = floor(code / 2) - 2 * floor(code / 4)
    let b2 = floor(code / 4) - 2 * floor(code / 8)
    let b3 = floor(code / 8) - 2 * floor(code / 16)
    let b4 = floor(code / 16) - 2 * floor(code / 32)
    let b5 = floor(code / 32)
    alterparam t0 = $&b0
    alterparam t1 = $&b1
    alterparam t2 = $&b2
    alterparam t3 = $&b3
    alterparam t4 = $&b4
    alterparam t5 = $&b5
    if trial eq 6
      alterparam cal = 0
    end
    reset
    op
    if trial lt 6
      let keep = v(cmp) gt v(supply) / 2
      let out_level = v(out)
      echo trial code $&code out $&out_level cmp $&keep
      if keep eq 0
        let code = code - weight
      end
      let weight = weight / 2
      if weight ge 1
        let code = code + weight
      end
    end
    let trial = trial + 1
  end
  let trimmed = (v(out) - v(vref)) * 1e6
  echo "search_supply_v = $&level"
  echo "search_code = $&code"

  if search eq 0
    let trimmed_magnitude = abs(trimmed)
    echo "final_code = $&code"
    echo "trimmed_signed_uv = $&trimmed"
    echo "trimmed_uv = $&trimmed_magnitude"

* final code held while the temperature moves to both ends of its range
    dc temp -40 85 125
    let held_cold = (v(out)[0] - v(vref)[0]) * 1e6
    let held_hot = (v(out)[1] - v(vref)[1]) * 1e6
    let held = max(abs(held_cold), abs(held_hot))
    echo "held_cold_uv = $&held_cold"
    echo "held_hot_uv = $&held_hot"
    echo "held_offset_uv = $&held"
  end

* final code held while the supply moves to both ends of its range
  dc vsupply $&lowest $&highest 0.24
  let held_lowest = (v(out)[0] - v(vref)[0]) * 1e6
  let held_highest = (v(out)[1] - v(vref)[1]) * 1e6
  let shift_lowest = held_lowest - trimmed
  let shift_highest = held_highest - trimmed
  echo "held_lowest_uv = $&held_lowest"
  echo "held_highest_uv = $&held_highest"
  echo "shift_lowest_uv = $&shift_lowest"
  echo "shift_highest_uv = $&shift_highest"
  let const.held_supply = max(const.held_supply, max(abs(held_lowest), abs(held_highest)))
  let const.supply_shift = max(const.supply_shift, max(abs(shift_lowest), abs(shift_highest)))
  let search = search + 1
end
setplot const
echo "held_supply_uv = $&held_supply"
echo "supply_shift_uv = $&supply_shift"

* closed loop at the start code, at the corner's supply
alterparam supply_level = $&calibration_supply
alterparam cal = 0
alterparam t0 = 0
alterparam t1 = 0
alterparam t2 = 0
alterparam t3 = 0
alterparam t4 = 0
alterparam t5 = 1
reset
op
let untrimmed = (v(out) - v(vref)) * 1e6
let untrimmed_magnitude = abs(untrimmed)
echo "untrimmed_signed_uv = $&untrimmed"
echo "untrimmed_uv = $&untrimmed_magnitude"

* trim span, closed loop at codes 0 and 63 against the start code, here, at both ends of the
* temperature range and at both ends of the supply range
let const.mid_level = v(out)
dc temp -40 85 125
let const.mid_cold = v(out)[0]
let const.mid_hot = v(out)[1]
dc vsupply $&lowest $&highest 0.24
let const.mid_lowest = v(out)[0]
let const.mid_highest = v(out)[1]
alterparam t5 = 0
reset
op
let const.span_low = (v(out) - const.mid_level) * 1e3
dc temp -40 85 125
let const.span_low_cold = (v(out)[0] - const.mid_cold) * 1e3
let const.span_low_hot = (v(out)[1] - const.mid_hot) * 1e3
dc vsupply $&lowest $&highest 0.24
let const.span_low_lowest = (v(out)[0] - const.mid_lowest) * 1e3
let const.span_low_highest = (v(out)[1] - const.mid_highest) * 1e3
alterparam t0 = 1
alterparam t1 = 1
alterparam t2 = 1
alterparam t3 = 1
alterparam t4 = 1
alterparam t5 = 1
reset
op
let const.span_high = (const.mid_level - v(out)) * 1e3
dc temp -40 85 125
let const.span_high_cold = (const.mid_cold - v(out)[0]) * 1e3
let const.span_high_hot = (const.mid_hot - v(out)[1]) * 1e3
dc vsupply $&lowest $&highest 0.24
let const.span_high_lowest = (const.mid_lowest - v(out)[0]) * 1e3
let const.span_high_highest = (const.mid_highest - v(out)[1]) * 1e3
setplot const
let span_drift = ((span_low_hot + span_high_hot) / (span_low_cold + span_high_cold) - 1) * 100
let span_supply = ((span_low_highest + span_high_highest) / (span_low_lowest + span_high_lowest) - 1) * 100
echo "span_low_mv = $&span_low"
echo "span_high_mv = $&span_high"
echo "span_low_cold_mv = $&span_low_cold"
echo "span_high_cold_mv = $&span_high_cold"
echo "span_low_hot_mv = $&span_low_hot"
echo "span_high_hot_mv = $&span_high_hot"
echo "span_drift_pct = $&span_drift"
echo "span_low_lowest_mv = $&span_low_lowest"
echo "span_high_lowest_mv = $&span_high_lowest"
echo "span_low_highest_mv = $&span_low_highest"
echo "span_high_highest_mv = $&span_high_highest"
echo "span_supply_pct = $&span_supply"
.endc
.end
