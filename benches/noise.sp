output noise of the unity-gain follower while regulating, trim at mid-code
.include spice/vilnestbuffer.spice
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
.include benches/ibias_source.inc
vreference reference 0 dc {vref} ac 1
rreference reference vref 1k

.include benches/regulating.inc

xbuffer vdd 0 vref ibias en cal t0 t1 t2 t3 t4 t5 out cmp vilnestbuffer
xcmp cmp_buffered cmp vdd 0 sg13g2_buf_1
rload out 0 10k
cload out 0 10p

* The last argument of noise keeps each device's share, so the reference resistor's own part can
* be printed. The analysis is small-signal about the regulating point and sees no clock.
.control
set wr_singlescale
set wr_vecnames
noise v(out) vreference dec 20 10 10meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let noise_uv = onoise_total * 1e6
let reference_noise_uv = onoise_total_rreference * 1e6
print noise_uv
print reference_noise_uv
.endc
.end
