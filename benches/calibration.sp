whole buffer from EN through calibration into regulation, SAR RTL in d_cosim
.include spice/vilnestbuffer.spice
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vlogic logic_supply 0 {vdd}
.include benches/ibias_source.inc
vreference reference 0 {vref}
rreference reference vref 1k

* clock and enable, EN just after a CLK edge (worst phase) and after 120 us of power-down
vclock clock_drive 0 pulse(0 {vdd} 20u 10n 10n 24.99u 50u)
rclock clock_drive clock_in 1k
xclock clk clock_in logic_supply 0 sg13g2_buf_1
venable enable_drive 0 pwl(0 0 120.1u 0 120.11u {vdd})
renable enable_drive enable_in 1k
xenable en enable_in logic_supply 0 sg13g2_buf_1

* While EN is low the amplifier and the bias tree float on leakage alone, which at -40 C
* stopped the operating point at time zero in about one mismatch draw in seven. A 1 TOhm shunt
* on every node gives the solver a path and draws at most about a picoampere.
.options rshunt=1e12

xbuffer vdd 0 vref ibias en cal t0 t1 t2 t3 t4 t5 out cmp vilnestbuffer
rload out 0 10k
cload out 0 10p

* digital boundary through kit standard cells
xcompare cmp_logic cmp logic_supply 0 sg13g2_buf_1
aadc [cmp_logic en clk] [cmp_d en_d clk_d] adc_in
.model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0 fall_delay=0
asar [cmp_d en_d clk_d] [done_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] sar_rtl
.model sar_rtl d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/rtl/sar_cosim.vvp"]
adac [done_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] [done_a cal_a t5_a t4_a t3_a t2_a t1_a t0_a] dac_out
.model dac_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xdone done done_a logic_supply 0 sg13g2_buf_1
xcal cal cal_a logic_supply 0 sg13g2_buf_1
xt5 t5 t5_a logic_supply 0 sg13g2_buf_1
xt4 t4 t4_a logic_supply 0 sg13g2_buf_1
xt3 t3 t3_a logic_supply 0 sg13g2_buf_1
xt2 t2 t2_a logic_supply 0 sg13g2_buf_1
xt1 t1 t1_a logic_supply 0 sg13g2_buf_1
xt0 t0 t0_a logic_supply 0 sg13g2_buf_1
cdone done 0 5f

.save v(out) v(vref) v(en) v(cal) v(done) v(cmp) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
* the step may grow to 50 ns between clock edges
tran 10n 670.1u 0 50n
let idd = -i(vsupply)
wrdata calibration.txt v(out) v(vref) v(en) v(cal) v(done) idd v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
.endc
.end
