thermal noise of 10 kOhm with 1 pF across it: 12.87 nV/sqrt(Hz) at 27 C below 15.9 MHz
vin in 0 dc 0 ac 1
r1 in out 10k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
noise v(out) vin dec 20 10 10meg
setplot noise1
wrdata resistor_noise.txt onoise_spectrum
.endc
.end
