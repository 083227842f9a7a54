* logic levels while regulating: enabled, CAL low, trim at mid-code
ven en_drive 0 {vdd}
ren en_drive en 1k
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
