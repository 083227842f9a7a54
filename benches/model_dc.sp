trim table at every code and the half-step in regulation, and the detector threshold
.include benches/model_circuit.inc

.control
set wr_singlescale
set wr_vecnames
dc vpath 0 64 0.125
wrdata trim.txt v(out) v(vref) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(cal_dac)
dc vlevel 0 1 5m
wrdata detector.txt v(cmp_test) v(vdd)
.endc
.end
