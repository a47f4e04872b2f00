.subckt kb_otr OUT VSG IB HOLD HOLDB VDD VSS

* PMOS BIAS
* The same 2u/4u unit as kb_ota, at about 1 uA.
XPB1 IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode, unit 1 of 2 for IB
XPB2 IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode, unit 2 of 2 for IB

* SPLIT TAILS
* Three times IB per side, so the pair's 2/gm is small beside the resistor.
XTA1 SA IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail A, 3 IB in six units
XTA2 SA IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail A unit
XTA3 SA IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail A unit
XTA4 SA IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail A unit
XTA5 SA IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail A unit
XTA6 SA IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail A unit
XTB1 SB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail B, matched to tail A
XTB2 SB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail B unit
XTB3 SB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail B unit
XTB4 SB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail B unit
XTB5 SB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail B unit
XTB6 SB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail B unit

* INPUT PAIR
* VSG on side A and OUT on side B, so the output sinks gm (OUT - VSG) like a resistor to signal ground.
XMA DA VSG SA VDD sg13_lv_pmos w=48u l=1u ng=4 ad=8.16p as=12.24p pd=25.36u ps=38.04u ; deep weak inversion, gm near 1/(n UT) per A
XMB DB OUT SB VDD sg13_lv_pmos w=48u l=1u ng=4 ad=8.16p as=12.24p pd=25.36u ps=38.04u ; matched to XMA
XRD SA SB VSS rppd w=0.5u l=60u b=0 ; about 31 kohm against the pair's 2/gm of 18 kohm, so R_T rests mostly on rppd

* CASCODE MIRRORS
XNCA DA VCD XA VSS sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=8.68u ps=17.36u ; low-voltage cascode, density of kb_ota
XNMA XA DA VSS VSS sg13_lv_nmos w=12u l=4u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u ; mirror, density of kb_ota
XNCB DB VCD XB VSS sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=8.68u ps=17.36u ; matched to XNCA
XNMB XB DB VSS VSS sg13_lv_nmos w=12u l=4u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u ; matched to XNMA

* OUTPUT
XNCO OUT VCD YO VSS sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=8.68u ps=17.36u ; copy of side A, cascode
XNMO YO DA VSS VSS sg13_lv_nmos w=12u l=4u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u ; copy of side A, 1:1
XPO1 OUT IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source equal to one tail
XPO2 OUT IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source unit
XPO3 OUT IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source unit
XPO4 OUT IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source unit
XPO5 OUT IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source unit
XPO6 OUT IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source unit

* CASCODE BIAS
XPC VCD IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one unit, about 1 uA
XNC VCD VCD VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; dense diode above the mirror's gate drop

* HOLD CLAMP
XSH OUT HOLD VSG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; ties OUT to VSG
XSD OUT HOLDB OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half-size dummy takes back the clamp's charge

* WIRING
XWIB IB VSS cparasitic c=5f
XWVCD VCD VSS cparasitic c=3f
XWDA DA VSS cparasitic c=6f
XWDB DB VSS cparasitic c=6f

.ends kb_otr
