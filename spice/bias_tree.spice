.subckt bias_tree VDD VSS IBIAS EN VBP VBN VBD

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
XMnp NP IBIAS VSS VSS sg13_lv_nmos w=2u l=1u $ twin of the sink reference
XMcp VBP VC NP VSS sg13_lv_nmos w=10u l=0.5u ng=2 $ holds np near vbn
XMpref VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u $ source reference at 2.5 ua per um
XMpoff VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds source gates high

* dac reference
* The kit's current per um of width moves with finger width (a 10 um nmos finger carries a
* third more than a 2 um one), so every copy keeps the finger width of its reference.
* XMcd holds the drain of XMpd near the 0.8 V of the first-stage tail so the units follow it.
XMpd NC VBP VDD VDD sg13_lv_pmos w=4.2u l=1u $ one 4.2 um finger of the tail
XMcd NC NC ND VSS sg13_lv_nmos w=16u l=0.5u ng=8 $ sets the tail copy drain
XMnd ND ND VSS VSS sg13_lv_nmos w=16u l=8u ng=8 $ eight fingers against one
XMnc NDC ND VSS VSS sg13_lv_nmos w=2u l=8u $ one finger of the divider
XMcc VBD NC NDC VSS sg13_lv_nmos w=2u l=0.5u $ one finger of the diode cascode
XMdd VBD VBD VDD VDD sg13_lv_pmos w=16u l=10u ng=16 $ sixteen dac units in one
XMndoff NC ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ off switch, no current
XMdoff VBD EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ off switch, no current

* wire loads
Cw1 ENB VSS 2f
Cw2 NC VSS 2f
Cw3 ND VSS 2f
Cw4 NP VSS 1f
Cw5 NDC VSS 1f
Cw6 VBP VSS 5f
Cw7 VBN VSS 5f
Cw8 VBD VSS 5f
Cw9 IBIAS VSS 3f
Cw10 VC VSS 2f
Cw11 NB VSS 1f
Cw12 Q VSS 1f
.ends
