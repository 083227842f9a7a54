two-pole loop gain with a known answer: A0 = 1000, poles at 10 kHz and 20 MHz
vin in 0 dc 0 ac 1
g1 0 n1 in 0 1m
r1 n1 0 100k
c1 n1 0 159.1549p
g2 0 out n1 0 1m
r2 out 0 10k
c2 out 0 0.795775p
.control
set wr_singlescale
set wr_vecnames
ac dec 50 10 1g
let loop = v(out)
wrdata two_pole.txt loop
.endc
.end
