* four-stage nested gm-c amplifier
.subckt ngcc_amp VDD VSS INP INN OUT N1A N1B VBP VBN VBC EN

* gm1 input pair and mirror
XM1 TAIL1 VBP VDD VDD sg13_lv_pmos w=21u l=1u ng=5 $ 48 uA tail in 4.2 um fingers, set by the bias tree's servo
XM2 N1A INN TAIL1 TAIL1 sg13_lv_pmos w=40u l=0.5u ng=4 $ 20 um2 for offset, gm/id 18
XM3 N1B INP TAIL1 TAIL1 sg13_lv_pmos w=40u l=0.5u ng=4 $ matches the inn device
XM4 N1A N1A VSS VSS sg13_lv_nmos w=6u l=1u ng=1 $ small gate keeps mirror pole up
XM5 N1B N1A VSS VSS sg13_lv_nmos w=6u l=1u ng=1 $ width centres the trim codes over corners
XM6 D6 N1B VSS VSS sg13_lv_nmos w=18u l=1u ng=3 $ xm4's length and finger, so n1b tracks n1a over temperature
XM33 P2 VBC D6 VSS sg13_lv_nmos w=24u l=0.3u ng=4 $ short cascode, d6 stays put while p2 follows vdd
XM7 P2 P2 VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4 $ short channel, width scaled with the current for mirror pole
XM8 V02 P2 VDD VDD sg13_lv_pmos w=16u l=0.3u ng=4 $ same as its diode
XM9 V02 VBN VSS VSS sg13_lv_nmos w=22u l=1u ng=11 $ 110 uA in reference-width fingers, gm2 near 1 mS

* gm3
XM11 P3 V02 VSS VSS sg13_lv_nmos w=39u l=0.25u ng=4 $ gm3 near 3.4 mS
XM12 P3 P3 VDD VDD sg13_lv_pmos w=38u l=0.3u ng=4 $ short channel for mirror pole
XM13 V03 P3 VDD VDD sg13_lv_pmos w=38u l=0.3u ng=4 $ same as its diode
XM14 V03 VBN VSS VSS sg13_lv_nmos w=56u l=1u ng=28 $ 280 uA in reference-width fingers

* gm4 and driven output source
* XC4 holds the source's gate a fixed step above V03, so the source pushes while Gm4 pulls.
* At DC the gate sits on the diode XM23, which follows VDD below about 15 MHz and so keeps the
* supply rejection.
XM16 OUT V03 VSS VSS sg13_lv_nmos w=250u l=0.13u ng=25 $ minimum length keeps v03 light
XM17 OUT PG VDD VDD sg13_lv_pmos w=146.4u l=0.13u ng=32 $ short for a light gate
XM23 PG PG VDD VDD sg13_lv_pmos w=2.3u l=0.13u ng=1 $ half a source finger, so pg stays light at dc
XM24 PG VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 $ 5 ua floor, keeps the source conducting from en rising
XC4 V03 PG cap_cmim w=30u l=30u $ 1.35 pF, six times the source gate

* output current servo
* A diode's drain sits at its gate, some 0.4 V above the source's drain at VDD - OUT, and at
* 0.13 um the source's current would follow that difference with the supply and the corner. The
* amplifier adds to the diode's current through XMsg until the replica finger XMsr, its drain
* held at INP (VREF in the buffer), carries XMsk's current. INP sees a gate only.
XMsr DR PG VDD VDD sg13_lv_pmos w=4.575u l=0.13u ng=1 $ one finger of the source, 1/32 of its current
XMsk DR VBN VSS VSS sg13_lv_nmos w=5.4u l=1u ng=2 $ 26.5 ua in near-reference fingers, so the source carries about 0.85 ma
XMst SV VBP VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 $ 1.2 ua tail
XMsa SO DR SV SV sg13_lv_pmos w=2u l=1u ng=1 $ replica side, drives so
XMsb SD INP SV SV sg13_lv_pmos w=2u l=1u ng=1 $ vref side
XMsd SD SD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ mirror diode
XMsm SO SD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ mirror copy
XMsg PG SO VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ long, so a high so cannot pull pg far
XCs SO VSS cap_cmim w=36.45u l=36.45u $ 2 pF, servo crossing 2.5 to 4.5 mhz, a tenth of the loop's

* feedforward
XM18 TAILF VBP VDD VDD sg13_lv_pmos w=21u l=1u ng=5 $ tail like gm1
XM19 OUT INN TAILF TAILF sg13_lv_pmos w=24.5u l=0.25u ng=4 $ gm of gm1 with less inn load
XM20 NF INP TAILF TAILF sg13_lv_pmos w=24.5u l=0.25u ng=4 $ matches the inn device
XM21 NF NF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 $ saturates with out at 0.25 V
XM22 OUT NF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 $ same as its diode
XM10 OUT N1B VSS VSS sg13_lv_nmos w=18u l=1u ng=3 $ twin of gm2 input
XM15 OUT V02 VSS VSS sg13_lv_nmos w=39u l=0.25u ng=4 $ twin of gm3 input

* power-down holds
* With the bias off, every stage output is held where the next stage is off. A floating V02
* drifted high enough to turn on stage 3.
XM25 ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum inverter
XM26 ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum inverter
XM27 N1B ENB VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 $ long, little leakage on n1b
XM28 V02 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, off in regulation
XM29 V03 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, off in regulation
XM30 P2 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, off in regulation
XM31 P3 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, off in regulation
XM32 PG EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, off in regulation
XM34 SO ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, off in regulation
XM35 DR ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, off in regulation
XM36 SV ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ low, not high, so the servo pair stays off

* miller capacitors
XC1 N1B OUT cap_cmim w=36.45u l=36.45u $ 2 pF, alpha 0.2
XC2 V02 OUT cap_cmim w=36.45u l=36.45u $ 2 pF, alpha 0.2
XC3 V03 OUT cap_cmim w=36.45u l=36.45u $ 2 pF, alpha 0.2

.ends ngcc_amp
