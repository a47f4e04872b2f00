.subckt kb_ota INP INN OUTP OUTM IB HOLD HOLDB VDD VSS

* PMOS BIAS
XPB1 IB IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; unit 1 of 2 for IB, about 0.2 V saturation voltage at 1 uA
XPB2 IB IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; unit 2 of 2 for IB

* SPLIT TAILS
XTA1 SA IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; tail A, 1.5 IB in three units
XTA2 SA IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; tail A unit
XTA3 SA IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; tail A unit
XTB1 SB IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; tail B, matched to tail A
XTB2 SB IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; tail B unit
XTB3 SB IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; tail B unit

* INPUT PAIR
* Each device sits in its own n-well with the bulk on its source, which lowers the gate level the tails need.
XMA DA INP SA SA sg13_lv_pmos w=48u l=1u ng=4 ad=8.16p as=12.24p pd=25.36u ps=38.04u ; weak inversion, gm near I/(n UT) so gm follows IB
XMB DB INN SB SB sg13_lv_pmos w=48u l=1u ng=4 ad=8.16p as=12.24p pd=25.36u ps=38.04u ; matched to XMA
XRD SA SB VSS rppd w=0.5u l=19u b=0 ; light degeneration, gm R/2 near 0.35 so f0 still follows the trim

* NMOS MIRRORS
XNMA DA DA VSS VSS sg13_lv_nmos w=8u l=1.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; diode A, overdrive the window bottom allows, short for a pole above 20 MHz
XNMB DB DB VSS VSS sg13_lv_nmos w=8u l=1.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; diode B, matched to XNMA

* TURNAROUNDS
* Each side is copied again into a PMOS diode at twice the output current, which halves the turnaround's noise at the output.
XNCTA TA VCD ZA VSS sg13_lv_nmos w=24u l=1u ng=4 ad=4.08p as=6.12p pd=13.36u ps=20.04u ; cascode, density of XNCP
XNMTA ZA DA VSS VSS sg13_lv_nmos w=16u l=1.5u ng=2 ad=2.72p as=5.44p pd=8.68u ps=17.36u ; copy of side A, 2:1
XPTA TA TA RTA VDD sg13_lv_pmos w=6u l=1u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u ; diode, short for a pole above 20 MHz
XRTA VDD RTA VSS rppd w=0.5u l=32u b=0 ; 0.1 V at 6 uA leaves the NMOS copy saturated at the slow trim end
XNCTB TB VCD ZB VSS sg13_lv_nmos w=24u l=1u ng=4 ad=4.08p as=6.12p pd=13.36u ps=20.04u ; matched to XNCTA
XNMTB ZB DB VSS VSS sg13_lv_nmos w=16u l=1.5u ng=2 ad=2.72p as=5.44p pd=8.68u ps=17.36u ; copy of side B, 2:1
XPTB TB TB RTB VDD sg13_lv_pmos w=6u l=1u ng=2 ad=1.02p as=2.04p pd=3.68u ps=7.36u ; matched to XPTA
XRTB VDD RTB VSS rppd w=0.5u l=32u b=0 ; matched to XRTA

* OUTPUT P
* iB - iA: the tail current and its noise reach both sides alike and cancel.
XNCP OUTP VCD YP VSS sg13_lv_nmos w=12u l=1u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u ; cascode, matched to XNCA
XNMP YP DA VSS VSS sg13_lv_nmos w=8u l=1.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; copy of side A, 1:1
XPOP OUTP TB RP VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; copy of side B, half of XPTB
XRP VDD RP VSS rppd w=0.5u l=64u b=0 ; twice XRTB, same drop

* OUTPUT M
XNCM OUTM VCD YM VSS sg13_lv_nmos w=12u l=1u ng=2 ad=2.04p as=4.08p pd=6.68u ps=13.36u ; cascode, matched to XNCA
XNMM YM DB VSS VSS sg13_lv_nmos w=8u l=1.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; copy of side B, 1:1
XPOM OUTM TA RM VDD sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; copy of side A, half of XPTA
XRM VDD RM VSS rppd w=0.5u l=64u b=0 ; twice XRTA, same drop

* CASCODE BIAS
* A dense diode at one unit sets VCD. Its Vgs rises over the cascodes' by about the copies' saturation voltage,
* and the difference tracks it within 20 mV from -20 C to 85 C and across process.
XPC VCD IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; one unit, about 1 uA
XND VCD VCD VSS VSS sg13_lv_nmos w=1u l=5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; density sets the copies' drain level

* HOLD CLAMP
XSH INP HOLD INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; ties the sensed node to VSG
XSD INP HOLDB INP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half-size dummy takes back the clamp's charge

* WIRING
XWPB IB VSS cparasitic c=5f
XWVCD VCD VSS cparasitic c=5f
XWDA DA VSS cparasitic c=5f
XWDB DB VSS cparasitic c=5f
XWTA TA VSS cparasitic c=3f
XWTB TB VSS cparasitic c=3f

.ends kb_ota
