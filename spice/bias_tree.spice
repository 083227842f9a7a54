.subckt bias_tree VDD VSS IBIAS EN VREF VBP VBN VBC VBD

* enable
XMenp ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
XMenn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* sink reference
* IBIAS drives the reference diode itself, so the pin sits one gate voltage above VSS and the
* system's source keeps about 0.6 V at the lowest supply. XMlink carries no current and only
* passes the diode's voltage to the VBN port while EN is high.
XMnref IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u $ sink reference at 5 ua per um
XMlink VBN EN IBIAS VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ 2.4 kohm at ss_cold, 0.3 kohm at tt
XMclamp IBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ sinks ibias while off
XMnoff VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds sink gates low

* cascode bias
* This branch runs from IBIAS through a PMOS diode of its own. It never passes through VBP,
* so the tree has no loop that could rest at zero current.
XMnq Q IBIAS VSS VSS sg13_lv_nmos w=0.8u l=1u $ about 4 ua, centres np on vbn over corners
XMpq Q Q VDD VDD sg13_lv_pmos w=2u l=1u $ own diode, not vbp
XMpc VC Q VDD VDD sg13_lv_pmos w=2u l=1u $ copy into the cascode stack
XMcb VC VC NB VSS sg13_lv_nmos w=5u l=0.5u ng=1 $ one finger of the copy cascode
XMnb NB NB VSS VSS sg13_lv_nmos w=1u l=1u $ half of the sink reference

* source reference
XMnp NP IBIAS VSS VSS sg13_lv_nmos w=1.2u l=1u $ 6 ua, near what the servo wants, so its amplifier stays balanced
XMcp VBP VC NP VSS sg13_lv_nmos w=5u l=0.5u ng=1 $ holds np near vbn
XMpref VBP VBP VDD VDD sg13_lv_pmos w=2u l=1u $ source reference at about 3 ua per um, the servo trims it
XMpoff VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds source gates high

* tail servo
* The diode's drain sits at its gate and the tails' drains at VREF plus a pair's VSG, so alone the
* tails would follow VDD. The amplifier moves VBP until a replica finger of the tail carries
* XMss's current with its drain at TR, the replica pair's tail node, read through a short filter.
* The diode keeps VBP conducting from EN rising, so the loop cannot rest at zero current.
XMst TS VBP VDD VDD sg13_lv_pmos w=4.2u l=1u $ one finger of the tail xm1
XMss TS VBN VSS VSS sg13_lv_nmos w=1.75u l=1u $ an eighth under the reference, so the tail sits near 48 ua at every corner
XMoa OM TS OS VSS sg13_lv_nmos w=2u l=1u $ servo pair, ts side
XMob VBP TF OS VSS sg13_lv_nmos w=2u l=1u $ servo pair, filtered tr side, drives vbp
XMot OS VBN VSS VSS sg13_lv_nmos w=0.4u l=1u $ 2 ua tail, a fifth of the sink reference
XMom OM OM VDD VDD sg13_lv_pmos w=0.4u l=1u $ mirror diode
XMoc VBP OM VDD VDD sg13_lv_pmos w=0.4u l=1u $ mirror copy into vbp
XCs TS VSS cap_cmim w=18u l=18u $ 0.5 pf, dominant pole, far below that of vbp
XMrs TF VSS TR TR sg13_lv_pmos w=0.3u l=2.5u $ 215 kohm in triode at tt (150 to 280 over the corners), with xcr about 105 ns, so a step of vref reaches the servo without a jolt and the servo keeps 45 degrees at ff_cold
XCr TF VSS cap_cmim w=18u l=18u $ 0.5 pf
XMsoff TS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the replica drain low
XMfhold TF ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ holds the filter low, as xmrs turns off with tr; long for low leakage

* stage-2 cascode gate
* A diode referred to VSS and fed from the servoed VBP, so the gate and the cascode's source stay
* put while VDD moves. EN low turns off its current with VBP and holds the gate low.
XMcq VBC VBP VDD VDD sg13_lv_pmos w=0.5u l=1u $ 1.25 ua, an eighth of a tail finger
XMcd VBC VBC VSS VSS sg13_lv_nmos w=0.5u l=14u $ strong inversion, a cascode vgs plus 0.19 to 0.35 v
XMcoff VBC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ holds the cascode off

* dac reference
* The unit current is half the difference current of a replica of the input pair whose gates sit
* one fifteenth of a copy of VREF apart, so the input-referred step is a ratio of like
* transconductances times a fraction of VREF and holds over temperature and supply.

* vref follower
* XMfs shunts what the ladder does not take from XMfp, so VREF sees gates only. Every follower
* current comes from VBP, so the loop cannot rest at zero current.
XMft FT VBP VDD VDD sg13_lv_pmos w=1u l=1u $ 2.5 ua tail
XMfa FA VREF FT FT sg13_lv_pmos w=4u l=1u $ vref side, output
XMfb FB TH FT FT sg13_lv_pmos w=4u l=1u $ ladder top side
XMfna FA FB VSS VSS sg13_lv_nmos w=2u l=2u $ mirror load
XMfnb FB FB VSS VSS sg13_lv_nmos w=2u l=2u $ mirror diode
XMfp TH VBP VDD VDD sg13_lv_pmos w=3.2u l=1u $ 8 ua, above the 6 ua the ladder takes at ff_cold
XMfs TH FA VSS VSS sg13_lv_nmos w=4u l=1u $ shunt, 2.4 to 4.9 ua
XCf FA TH cap_cmim w=15u l=15u $ 0.35 pF miller, dominant pole on fa
XMfoff FA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds the shunt off

* ladder, fifteen 5 kohm units (5.4 mm of 0.5 um rsil), one above the lower tap
* A ratio of like units holds dV where IBIAS times a resistor would follow rsil's 3100 ppm/K.
XRl0 TH TL VSS rsil w=0.5u l=360u $ 5 kohm unit, 20 mv at 0.3 v
XRl1 TL R1 VSS rsil w=0.5u l=360u
XRl2 R1 R2 VSS rsil w=0.5u l=360u
XRl3 R2 R3 VSS rsil w=0.5u l=360u
XRl4 R3 R4 VSS rsil w=0.5u l=360u
XRl5 R4 R5 VSS rsil w=0.5u l=360u
XRl6 R5 R6 VSS rsil w=0.5u l=360u
XRl7 R6 R7 VSS rsil w=0.5u l=360u
XRl8 R7 R8 VSS rsil w=0.5u l=360u
XRl9 R8 R9 VSS rsil w=0.5u l=360u
XRl10 R9 R10 VSS rsil w=0.5u l=360u
XRl11 R10 R11 VSS rsil w=0.5u l=360u
XRl12 R11 R12 VSS rsil w=0.5u l=360u
XRl13 R12 R13 VSS rsil w=0.5u l=360u
XRl14 R13 VSS VSS rsil w=0.5u l=360u

* replica pair
* Flipped followers XMha and XMhb hold both replica drains at one voltage, so the copies XMnc and
* XMns see the drain voltage of their references and XMnx sinks gm times dV alone.
XMrt TR VBP VDD VDD sg13_lv_pmos w=8.4u l=1u ng=2 $ two 4.2 um fingers of the tail
XMra DA TH TR TR sg13_lv_pmos w=16u l=0.5u ng=2 $ density of gm1, 0.65 ua per um
XMrb X TL TR TR sg13_lv_pmos w=16u l=0.5u ng=2 $ twin of xmra
XMia ZA VBP VDD VDD sg13_lv_pmos w=1u l=2.5u $ about 1 ua into the follower
XMib ZB VBP VDD VDD sg13_lv_pmos w=1u l=2.5u $ twin of xmia
XMha ZA TR DA VSS sg13_lv_nmos w=8u l=2u ng=4 $ weak inversion, da one small gate voltage below tr
XMhb ZB TR X VSS sg13_lv_nmos w=8u l=2u ng=4 $ twin of xmha, x at da
XMna DA ZA VSS VSS sg13_lv_nmos w=2u l=8u $ strong inversion, za well above da
XMnc X ZA VSS VSS sg13_lv_nmos w=2u l=8u $ twin of xmna at the same drain voltage
XMnx X ZB VSS VSS sg13_lv_nmos w=1u l=8u ng=2 $ sinks gm times dv near the density of xmna
XMns YS ZB VSS VSS sg13_lv_nmos w=0.5u l=8u $ one finger of xmnx, a half
XMks VBD TR YS VSS sg13_lv_nmos w=12u l=2u ng=6 $ near the density of xmhb, ys near x
XCza ZA VSS cap_cmim w=18u l=18u $ 0.5 pF, keeps the follower loop crossing below 11 mhz
XCzb ZB VSS cap_cmim w=18u l=18u $ 0.5 pF, as on za
XMdd VBD VBD VDD VDD sg13_lv_pmos w=23u l=10u ng=23 $ twenty-three units, a span near 11 mv
XMdoff VBD EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ off switch, no current

* wire loads
Cw1 ENB VSS 2f
Cw4 NP VSS 1f
Cw6 VBP VSS 5f
Cw7 VBN VSS 5f
Cw8 VBD VSS 5f
Cw9 IBIAS VSS 3f
Cw10 VC VSS 2f
Cw11 NB VSS 1f
Cw12 Q VSS 1f
Cw13 VREF VSS 2f
Cw14 FT VSS 1f
Cw15 FA VSS 2f
Cw16 FB VSS 1f
Cw17 TH VSS 5f
Cw18 TL VSS 3f
Cw19 TR VSS 2f
Cw20 DA VSS 2f
Cw21 X VSS 2f
Cw22 R1 VSS 1f
Cw23 R2 VSS 1f
Cw24 R3 VSS 1f
Cw25 R4 VSS 1f
Cw26 R5 VSS 1f
Cw27 R6 VSS 1f
Cw28 R7 VSS 1f
Cw29 R8 VSS 1f
Cw30 R9 VSS 1f
Cw31 R10 VSS 1f
Cw32 R11 VSS 1f
Cw33 R12 VSS 1f
Cw34 R13 VSS 1f
Cw35 ZA VSS 2f
Cw36 ZB VSS 2f
Cw37 YS VSS 1f
Cw38 VBC VSS 2f
Cw39 TS VSS 2f
Cw40 OM VSS 1f
Cw41 OS VSS 1f
Cw42 TF VSS 1f
.ends
