.subckt trim_dac VDD VSS VBD CAL T0 T1 T2 T3 T4 T5 N1A N1B

* bit complements
XMip0 T0B T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum inverters for every complement
XMin0 T0B T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMip1 T1B T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMin1 T1B T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMip2 T2B T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMin2 T2B T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMip3 T3B T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMin3 T3B T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMip4 T4B T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMin4 T4B T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMip5 T5B T5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMin5 T5B T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMipc CALB CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMinc CALB CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* bit 0
* The narrow switches of the upper bits keep 0.1 to 0.25 V across them even at ff_hot, so they
* stay saturated and hide the unit drains and bit wiring from N1A and N1B.
XMu0_0 S0 VBD VDD VDD sg13_lv_pmos w=1u l=10u $ long unit for matching
XMa0 N1A T0 S0 VDD sg13_lv_pmos w=0.15u l=0.3u $ narrow, keeps n1a light
XMb0 N1B T0B S0 VDD sg13_lv_pmos w=0.15u l=0.3u $ narrow, keeps n1b light

* bit 1
XMu1_0 S1 VBD VDD VDD sg13_lv_pmos w=1u l=10u $ 2 long units for matching
XMu1_1 S1 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMa1 N1A T1 S1 VDD sg13_lv_pmos w=0.15u l=0.3u
XMb1 N1B T1B S1 VDD sg13_lv_pmos w=0.15u l=0.3u

* bit 2
XMu2_0 S2 VBD VDD VDD sg13_lv_pmos w=1u l=10u $ 4 long units for matching
XMu2_1 S2 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu2_2 S2 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu2_3 S2 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMa2 N1A T2 S2 VDD sg13_lv_pmos w=0.15u l=0.3u
XMb2 N1B T2B S2 VDD sg13_lv_pmos w=0.15u l=0.3u

* bit 3
XMu3_0 S3 VBD VDD VDD sg13_lv_pmos w=1u l=10u $ 8 long units for matching
XMu3_1 S3 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu3_2 S3 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu3_3 S3 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu3_4 S3 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu3_5 S3 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu3_6 S3 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu3_7 S3 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMa3 N1A T3 S3 VDD sg13_lv_pmos w=0.15u l=0.3u
XMb3 N1B T3B S3 VDD sg13_lv_pmos w=0.15u l=0.3u

* bit 4
XMu4_0 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u $ 16 long units for matching
XMu4_1 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_2 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_3 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_4 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_5 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_6 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_7 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_8 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_9 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_10 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_11 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_12 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_13 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_14 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu4_15 S4 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMa4 N1A T4 S4 VDD sg13_lv_pmos w=0.15u l=0.3u
XMb4 N1B T4B S4 VDD sg13_lv_pmos w=0.15u l=0.3u

* bit 5
XMu5_0 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u $ 32 long units for matching
XMu5_1 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_2 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_3 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_4 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_5 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_6 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_7 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_8 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_9 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_10 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_11 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_12 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_13 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_14 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_15 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_16 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_17 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_18 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_19 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_20 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_21 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_22 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_23 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_24 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_25 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_26 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_27 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_28 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_29 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_30 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMu5_31 S5 VBD VDD VDD sg13_lv_pmos w=1u l=10u
XMa5 N1A T5 S5 VDD sg13_lv_pmos w=0.15u l=0.3u
XMb5 N1B T5B S5 VDD sg13_lv_pmos w=0.15u l=0.3u

* half step
XMuh SH VBD VDD VDD sg13_lv_pmos w=1u l=10u $ long unit for matching
XMah N1A CALB SH VDD sg13_lv_pmos w=0.15u l=0.3u $ narrow, keeps n1a light
XMdh VSS CAL SH VDD sg13_lv_pmos w=0.15u l=0.3u $ twin of the n1a switch

* wire loads
Cw0 S0 VSS 1f
Cw1 S1 VSS 1f
Cw2 S2 VSS 2f
Cw3 S3 VSS 2f
Cw4 S4 VSS 4f
Cw5 S5 VSS 6f
Cwh SH VSS 1f
Cwa N1A VSS 3f
Cwb N1B VSS 3f
Cwd VBD VSS 10f
.ends
