.subckt kb_ota INP INN OUTP OUTM IB HOLD HOLDB VDD VSS

* PMOS BIAS
XPB1 IB IB VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; unit 1 of 2 for IB, about 0.2 V saturation voltage at 1 uA; 3 um by 4 um, as its copies, for the tails' matching, on which Q rests
XPB2 IB IB VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; unit 2 of 2 for IB

* SPLIT TAILS
XTA1 SA IB VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; tail A, 1.5 IB in three units
XTA2 SA IB VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; tail A unit
XTA3 SA IB VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; tail A unit
XTB1 SB IB VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; tail B, matched to tail A
XTB2 SB IB VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; tail B unit
XTB3 SB IB VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; tail B unit

* INPUT PAIR
* Each device sits in its own n-well with the bulk on its source, which lowers the gate level the tails need.
XMA DA INP SA SA sg13_lv_pmos w=48u l=1u ng=4 ad=8.16p as=12.24p pd=25.36u ps=38.04u ; weak inversion, gm near I/(n UT) so gm follows IB
XMB DB INN SB SB sg13_lv_pmos w=24u l=1u ng=2 ad=4.08p as=8.16p pd=12.68u ps=25.36u ; half of XMA, so both outputs are zero near equal gates
XRD SA SB VSS rppd w=0.5u l=9u b=0 ; about 5 kohm, puts the tt trim code near 8 with the centred outputs

* NMOS MIRRORS
XNMA DA DA VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode A, 0.2 V saturation voltage at ss 85 C, narrow for a pole above 20 MHz; at 2.5 um the pole spread the tester error over the corners
XNMB DB DB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode B, matched to XNMA

* TURNAROUNDS
* Each side is copied again into a PMOS diode at several times the output current, which cuts the turnaround's noise at the output.
XNCTA TA VCD ZA VSS sg13_lv_nmos w=72u l=1u ng=6 ad=12.24p as=16.32p pd=38.04u ps=50.72u ; cascode, density of XNCP
XNMTA ZA DA VSS VSS sg13_lv_nmos w=4u l=2u ng=2 ad=1.02p as=1.02p pd=5.36u ps=5.36u ; copy of side A, 2:1, since side A carries 5/7 of the tail
XPTA TA TA RTA VDD sg13_lv_pmos w=18u l=1.5u ng=3 ad=4.08p as=4.08p pd=13.36u ps=13.36u ; diode, density of the output copies, 1.5 um long against flicker; at 2 um the turnaround pole put the tester error at fast at 8.5%, at 1 um the error at slow at 8.5%
XRTA VDD RTA VSS rppd w=0.5u l=12u b=0 ; 0.11 V at the full-scale 16 uA and wcs, leaves the turnaround cascode saturated at ss 85 C
XNCTB TB VCD ZB VSS sg13_lv_nmos w=72u l=1u ng=6 ad=12.24p as=16.32p pd=38.04u ps=50.72u ; matched to XNCTA
XNMTB ZB DB VSS VSS sg13_lv_nmos w=6u l=2u ng=3 ad=1.36p as=1.36p pd=5.36u ps=5.36u ; copy of side B, 3:1
XPTB TB TB RTB VDD sg13_lv_pmos w=18u l=1.5u ng=3 ad=4.08p as=4.08p pd=13.36u ps=13.36u ; matched to XPTA
XRTB VDD RTB VSS rppd w=0.5u l=12u b=0 ; matched to XRTA

* CENTRED OUTPUTS
* Each output copies side B at 1.5 and side A at 0.6, so both are zero with side A at 5/7 of the
* tail current. OTA2 carries K times the input at DC and then swings from that imbalance through
* balance near mid-scale, which halves the largest imbalance at full scale. XMA is twice XMB, so
* that split falls within about 25 mV of equal gates and the filter nodes rest near VSG. The tail
* current and its noise still reach both sides alike and cancel.

* OUTPUT P
XNCP OUTP VCD YP VSS sg13_lv_nmos w=24u l=1u ng=2 ad=4.08p as=8.16p pd=12.68u ps=25.36u ; cascode in weak inversion, the least saturation voltage at the node
XNMP YP DA VSS VSS sg13_lv_nmos w=1.25u l=2u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u ; copy of side A, 0.6:1; narrow, so drawn 4% wide
XPOP OUTP TB RP VDD sg13_lv_pmos w=9u l=1.5u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u ; copy of side B, half of XPTB, so 1.5:1
XRP VDD RP VSS rppd w=0.5u l=24u b=0 ; twice XRTB, same drop

* OUTPUT M
XNCM OUTM VCD YM VSS sg13_lv_nmos w=24u l=1u ng=2 ad=4.08p as=8.16p pd=12.68u ps=25.36u ; cascode, matched to XNCP
XNMM YM DB VSS VSS sg13_lv_nmos w=2.82u l=2u ng=1 ad=0.959p as=0.959p pd=6.32u ps=6.32u ; copy of side B, 1.5:1; a wide finger gives 6% more, so drawn 6% narrow
XPOM OUTM TA RM VDD sg13_lv_pmos w=5.3u l=1.5u ng=1 ad=1.802p as=1.802p pd=11.28u ps=11.28u ; copy of side A, 0.3 of XPTA, so 0.6:1; narrow, so drawn 2% narrow
XRM VDD RM VSS rppd w=0.5u l=40u b=0 ; 10/3 of XRTA, same drop

* CASCODE BIAS
* A dense diode at one unit sets VCD. The copies' drain level rises about 90 mV from -20 C to 85 C against the
* 70 mV that their saturation voltage needs at full scale, so the margins are smallest at ss -20 C and ss 85 C.
XPC VCD IB VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; one unit, about 1 uA
XND VCD VCD VSS VSS sg13_lv_nmos w=1u l=7.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sets the copies' drain level between ss -20 C and ss 85 C at full scale

* HOLD CLAMP
* OTA1 senses N1 on INN and OTA2 senses N2 on INP, so each input has a dummy.
XSH INP HOLD INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; ties the sensed node to VSG
XSD INP HOLDB INP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half-size dummy takes back the clamp's charge
XSE INN HOLDB INN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half-size dummy on the other side

* WIRING
XWPB IB VSS cparasitic c=5f
XWVCD VCD VSS cparasitic c=5f
XWDA DA VSS cparasitic c=5f
XWDB DB VSS cparasitic c=5f
XWTA TA VSS cparasitic c=3f
XWTB TB VSS cparasitic c=3f

.ends kb_ota
