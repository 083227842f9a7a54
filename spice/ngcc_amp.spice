* four-stage nested gm-c amplifier
.subckt ngcc_amp VDD VSS INP INN OUT N1A N1B VBP VBN

* gm1 input pair and mirror
XM1 TAIL1 VBP VDD VDD sg13_lv_pmos w=21u l=1u ng=5 $ 52 uA tail in 4.2 um fingers
XM2 N1A INN TAIL1 TAIL1 sg13_lv_pmos w=40u l=0.5u ng=4 $ 20 um2 for offset, gm/id 18
XM3 N1B INP TAIL1 TAIL1 sg13_lv_pmos w=40u l=0.5u ng=4 $ matches the inn device
XM4 N1A N1A VSS VSS sg13_lv_nmos w=6u l=1u ng=1 $ small gate keeps mirror pole up
XM5 N1B N1A VSS VSS sg13_lv_nmos w=6u l=1u ng=1 $ width centres the trim codes over corners
XM6 P2 N1B VSS VSS sg13_lv_nmos w=12u l=0.25u ng=2 $ short channel, light load on n1b
XM7 P2 P2 VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 $ short channel for mirror pole
XM8 V02 P2 VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2 $ same as its diode
XM9 V02 VBN VSS VSS sg13_lv_nmos w=14u l=1u ng=7 $ 70 uA in reference-width fingers

* gm3
XM11 P3 V02 VSS VSS sg13_lv_nmos w=39u l=0.25u ng=4 $ gm3 near 3.4 mS
XM12 P3 P3 VDD VDD sg13_lv_pmos w=38u l=0.3u ng=4 $ short channel for mirror pole
XM13 V03 P3 VDD VDD sg13_lv_pmos w=38u l=0.3u ng=4 $ same as its diode
XM14 V03 VBN VSS VSS sg13_lv_nmos w=56u l=1u ng=28 $ 280 uA in reference-width fingers

* gm4 and output source
XM16 OUT V03 VSS VSS sg13_lv_nmos w=250u l=0.13u ng=25 $ minimum length keeps v03 light
XM17 OUT VBP VDD VDD sg13_lv_pmos w=357u l=1u ng=84 $ 0.9 mA for gm4 and sinks

* feedforward
XM18 TAILF VBP VDD VDD sg13_lv_pmos w=21u l=1u ng=5 $ 52 uA tail like gm1
XM19 OUT INN TAILF TAILF sg13_lv_pmos w=24.5u l=0.25u ng=4 $ gm of gm1 with less inn load
XM20 NF INP TAILF TAILF sg13_lv_pmos w=24.5u l=0.25u ng=4 $ matches the inn device
XM21 NF NF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 $ saturates with out at 0.25 V
XM22 OUT NF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 $ same as its diode
XM10 OUT N1B VSS VSS sg13_lv_nmos w=12u l=0.25u ng=2 $ twin of gm2 input
XM15 OUT V02 VSS VSS sg13_lv_nmos w=39u l=0.25u ng=4 $ twin of gm3 input

* miller capacitors
XC1 N1B OUT cap_cmim w=36.45u l=36.45u $ 2 pF, alpha 0.2
XC2 V02 OUT cap_cmim w=36.45u l=36.45u $ 2 pF, alpha 0.2
XC3 V03 OUT cap_cmim w=36.45u l=36.45u $ 2 pF, alpha 0.2

.ends ngcc_amp
