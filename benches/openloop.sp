open-loop gain of the NGCC amplifier, loop closed at DC through 1 GH, trim at mid-code
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
.include benches/ibias_source.inc
vreference reference 0 {vref}
rreference reference vref 1k

.include benches/regulating.inc

.include benches/broken_loop.inc
cload out 0 10p

* loop break
lbreak feedback inn 1g
cbreak inn drive 1
vac drive 0 dc 0 ac 1

.control
ac dec 10 0.1 1g
let gain = db(v(out) / v(inn))
let gain_dc = gain[0]
echo "gain_db = $&gain_dc"
.endc
.end
