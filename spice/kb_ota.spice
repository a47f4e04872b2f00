.subckt kb_ota INP INN OUTP OUTM IB HOLD HOLDB VDD VSS

* PMOS BIAS
* Every PMOS current source is the same 2u/4u unit at about 1 uA, so IB scales all of them together.
XPB1 IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode, unit 1 of 2 for IB
XPB2 IB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode, unit 2 of 2 for IB

* SPLIT TAILS
XTA1 SA IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail A, 2 IB in four units
XTA2 SA IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail A
XTA3 SA IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail A
XTA4 SA IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail A unit
XTB1 SB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail B, matched to tail A
XTB2 SB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail B
XTB3 SB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail B
XTB4 SB IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; tail B unit

* INPUT PAIR
* The degeneration sits between the split tails, so it carries signal current only and costs no headroom.
XMA DA INP SA VDD sg13_lv_pmos w=24u l=1u ng=2 ad=4.08p as=8.16p pd=12.68u ps=25.36u ; weak inversion for gm per uA, wide against offset
XMB DB INN SB VDD sg13_lv_pmos w=24u l=1u ng=2 ad=4.08p as=8.16p pd=12.68u ps=25.36u ; matched to XMA
XRD SA SB VSS rppd w=0.5u l=21u b=0 ; degeneration, sets gm with the pair

* CASCODE MIRRORS
XNCA DA VCD XA VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; low-voltage cascode, weak inversion for a low gate drop
XNMA XA DA VSS VSS sg13_lv_nmos w=6u l=4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; mirror, long for matching and output resistance
XNCB DB VCD XB VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; matched to XNCA
XNMB XB DB VSS VSS sg13_lv_nmos w=6u l=4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; matched to XNMA

* OUTPUT P
XNCP OUTP VCD YP VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; copy of side A, cascode
XNMP YP DA VSS VSS sg13_lv_nmos w=6u l=4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; copy of side A, 1:1
XPP1 OUTP IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source equal to one tail
XPP2 OUTP IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source
XPP3 OUTP IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source
XPP4 OUTP IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source unit

* OUTPUT M
XNCM OUTM VCD YM VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; copy of side B, cascode
XNMM YM DB VSS VSS sg13_lv_nmos w=6u l=4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; copy of side B, 1:1
XPM1 OUTM IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source equal to one tail
XPM2 OUTM IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source
XPM3 OUTM IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source
XPM4 OUTM IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fixed source unit

* CASCODE BIAS
* The dense diode tracks the mirror's gate drop, so the mirror keeps about 0.15 V across it over corners.
XPC VCD IB VDD VDD sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one unit, about 1 uA
XNC VCD VCD VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; dense diode above the mirror's gate drop

* HOLD CLAMP
XSH INP HOLD INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; ties the sensed node to VSG
XSD INP HOLDB INP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half-size dummy takes back the clamp's charge

* WIRING
XWPB IB VSS cparasitic c=5f
XWVCD VCD VSS cparasitic c=3f
XWDA DA VSS cparasitic c=4f
XWDB DB VSS cparasitic c=4f

.ends kb_ota
