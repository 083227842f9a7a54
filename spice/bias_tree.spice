.subckt bias_tree VDD VSS IBIAS EN VBP VBN VBD

* enable
XMenp ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
XMenn ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* input stack and sink reference
* XMci lifts IBIAS to VBN plus one gate voltage (0.91 V at ss_cold) so its gate can bias the
* cascode of the source reference copy, which then sees the same drain voltage as XMnref.
XMci IBIAS IBIAS VBN VSS sg13_lv_nmos w=10u l=0.5u ng=2 $ wide so ibias sits low
XMnref VBN VBN VSS VSS sg13_lv_nmos w=2u l=1u $ sink reference at 5 ua per um
XMclamp IBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ sinks ibias while off
XMnoff VBN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds sink gates low

* source reference
XMnp NP VBN VSS VSS sg13_lv_nmos w=2u l=1u $ twin of the sink reference
XMcp VBP IBIAS NP VSS sg13_lv_nmos w=10u l=0.5u ng=2 $ twin of the input cascode
XMpref VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u $ source reference at 2.5 ua per um
XMpoff VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds source gates high

* dac reference
* The kit's current per um of width moves with finger width (a 10 um nmos finger carries a
* third more than a 2 um one), so every copy keeps the finger width of its reference.
* XMcd holds the drain of XMpd near the 0.8 V of the first-stage tail so the units follow it.
XMpd NC VBP VDD VDD sg13_lv_pmos w=4.2u l=1u $ one 4.2 um finger of the tail
XMcd NC NC ND VSS sg13_lv_nmos w=20u l=0.5u ng=10 $ sets the tail copy drain
XMnd ND ND VSS VSS sg13_lv_nmos w=20u l=8u ng=10 $ ten fingers against one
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
.ends
