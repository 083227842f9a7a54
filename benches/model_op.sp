operating point of the buffer regulating at code 32, node voltages, supply current and stage bias currents
.include benches/model_circuit.inc

.control
set wr_singlescale
set wr_vecnames
op
wrdata operating_point.txt v(n1b) v(v02) v(v03) v(out) v(pg) v(so) v(vref) v(vdd) i(vpin)
.include stage_currents.ctl
wrnodev operating_point.ic
.endc
.end
