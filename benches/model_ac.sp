loop gain, stage admittances and supply injection of the buffer in regulation
.include benches/model_circuit.inc

.control
set wr_singlescale
set wr_vecnames

* loop gain from voltage and current injection at the break, loop closed
alter lbreak = 1e-15
alter cbreak = 1e-30
alter vinject acmag = 1
ac dec 50 1 10g
let vx = v(inn)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 50 1 10g
let ix = i(vinject)
let tv = -(ac1.vx + 1) / ac1.vx
let ti = -ix / (ix + 1)
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loopgain.txt loop
alter iinject acmag = 0

* closed-loop supply gain
alter vsupply acmag = 1
ac dec 20 1k 1g
wrdata supply_closed.txt v(n1b) v(v02) v(v03) v(out) v(pg) v(so) v(inn) v(vref) v(vdd)
alter vsupply acmag = 0

* loop open for AC, inn driven through cbreak
alter lbreak = 1g
alter cbreak = 1
alter vdrive acmag = 1
ac dec 20 1k 1g
wrdata drive.txt v(n1b) v(v02) v(v03) v(out) v(pg) v(so) v(inn) v(vref) v(vdd)
alter vdrive acmag = 0
alter inode1 acmag = 1
ac dec 20 1k 1g
wrdata node1.txt v(n1b) v(v02) v(v03) v(out) v(pg) v(so) v(inn) v(vref) v(vdd)
alter inode1 acmag = 0
alter inode2 acmag = 1
ac dec 20 1k 1g
wrdata node2.txt v(n1b) v(v02) v(v03) v(out) v(pg) v(so) v(inn) v(vref) v(vdd)
alter inode2 acmag = 0
alter inode3 acmag = 1
ac dec 20 1k 1g
wrdata node3.txt v(n1b) v(v02) v(v03) v(out) v(pg) v(so) v(inn) v(vref) v(vdd)
alter inode3 acmag = 0
alter inode4 acmag = 1
ac dec 20 1k 1g
wrdata node4.txt v(n1b) v(v02) v(v03) v(out) v(pg) v(so) v(inn) v(vref) v(vdd)
alter inode4 acmag = 0
alter inode5 acmag = 1
ac dec 20 1k 1g
wrdata node5.txt v(n1b) v(v02) v(v03) v(out) v(pg) v(so) v(inn) v(vref) v(vdd)
alter inode5 acmag = 0
alter inode6 acmag = 1
ac dec 20 1k 1g
wrdata node6.txt v(n1b) v(v02) v(v03) v(out) v(pg) v(so) v(inn) v(vref) v(vdd)
alter inode6 acmag = 0
alter vsupply acmag = 1
ac dec 20 1k 1g
wrdata supply_open.txt v(n1b) v(v02) v(v03) v(out) v(pg) v(so) v(inn) v(vref) v(vdd)
.endc
.end
