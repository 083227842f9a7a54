.subckt out_detector VDD VSS CAL IN CMP

* enable
XM1 cal_b CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum logic device
XM2 cal_b CAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice nmos for balance
XM9 cal_t cal_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum logic device
XM10 cal_t cal_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice nmos for balance

* The hold signal falls slowly after cal rises, so the pulldown outlasts the
* recharge of stage1. Releasing both at once let cmp pulse high for about a nanosecond.
XM11 hold cal_t VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ slow fall delays the release
XM12 hold cal_t VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ fast rise grabs cmp at once

* supply header, on while cal is high
XM3 vdd_det cal_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ few millivolts drop at crowbar

* input inverter
XM4 stage1 IN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ long channel limits crowbar current
XM5 stage1 IN vdd_det VDD sg13_lv_pmos w=2u l=1u ng=1 $ sets threshold near mid supply

* output inverter
XM6 CMP stage1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one buffer input
XM7 CMP stage1 vdd_det VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice nmos for balance

* hold cmp low in regulation
XM8 CMP hold VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ overrides the output pmos

* wire loads
C1 CAL VSS 2f
C2 cal_b VSS 1f
C7 cal_t VSS 1f
C8 hold VSS 1f
C3 vdd_det VSS 2f
C4 IN VSS 3f
C5 stage1 VSS 1f
C6 CMP VSS 2f
.ends
