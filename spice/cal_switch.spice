.subckt cal_switch VDD VSS CAL VREF OUT INN

* cal buffers
XM1 cal_b CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum logic device
XM2 cal_b CAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice nmos for balance
XM3 cal_t cal_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum logic device
XM4 cal_t cal_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice nmos for balance

* delay chain
XM5 late1 cal_t VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long channel for delay
XM6 late1 cal_t VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ long channel for delay
XM7 late2 late1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long channel for delay
XM8 late2 late1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ long channel for delay
XM9 late3 late2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long channel for delay
XM10 late3 late2 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ long channel for delay
XM11 cal_late late3 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long channel for delay
XM12 cal_late late3 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ long channel for delay

* feedback enable, nor of cal_t and cal_late
XM13 fb_n cal_t VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum logic device
XM14 fb_n cal_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum logic device
XM15 fb_p cal_late VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ stacked pair, double width
XM16 fb_n cal_t fb_p VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ stacked pair, double width
XM17 fb_off fb_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives small pmos gate
XM18 fb_off fb_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice nmos for balance
XM19 fb_on fb_off VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the wide s_fb gate
XM20 fb_on fb_off VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the wide s_fb gate

* short enable, nand of cal_t and cal_late
XM21 short_off cal_t short_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked pair, double width
XM22 short_s cal_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked pair, double width
XM23 short_off cal_t VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum logic device
XM24 short_off cal_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum logic device
XM25 short_on short_off VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives small nmos gate
XM26 short_on short_off VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice nmos for balance

* s_fb, out to inn in regulation
* The nmos carries the feedback near 0.3 V, so it is sized at ss_cold. Its length
* of 0.3 um sits at the bottom of the kit's reverse short-channel threshold curve.
XM27 INN fb_on OUT VSS sg13_lv_nmos w=8u l=0.3u ng=2 $ 480 ohm at ss_cold and 0.42 v
XM28 INN fb_off OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ idle near 0.3 v, kept small

* s_short, vref to inn in calibration
XM29 INN short_on VREF VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ settles within a clock period
XM30 INN short_off VREF VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ small load on inn

* wire loads
C1 CAL VSS 2f
C2 cal_b VSS 1f
C3 cal_t VSS 1f
C4 late1 VSS 1f
C5 late2 VSS 1f
C6 late3 VSS 1f
C7 cal_late VSS 1f
C8 fb_n VSS 1f
C9 fb_off VSS 1f
C10 fb_on VSS 2f
C11 short_off VSS 1f
C12 short_on VSS 1f
C13 INN VSS 2f
C14 OUT VSS 3f
C15 VREF VSS 2f
.ends
