.subckt kb_otr OUT OUTS VSG IB HOLD HOLDB VDD VSS

* PMOS BIAS
XPB1 IB IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; unit 1 of 2 for IB, the kb_ota unit
XPB2 IB IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; unit 2 of 2 for IB

* SPLIT TAILS
XTA1 SA IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail A, about 5 IB in six units, for a linear range that holds THD at slow
XTA2 SA IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail A unit
XTA3 SA IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail A unit
XTA4 SA IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail A unit
XTA5 SA IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail A unit
XTA6 SA IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail A unit
XTB1 SB IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail B, matched to tail A
XTB2 SB IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail B unit
XTB3 SB IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail B unit
XTB4 SB IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail B unit
XTB5 SB IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail B unit
XTB6 SB IB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; tail B unit

* INPUT PAIR
* VSG on side A and OUT on side B, so the output sinks gm (OUT - VSG) like a resistor to signal ground.
* Side B's gate is the sense pin OUTS, which the top level ties to OUT, so a bench can open the loop there.
XMA DA VSG SA SA sg13_lv_pmos w=48u l=1u ng=4 ad=8.16p as=12.24p pd=25.36u ps=38.04u ; weak inversion, own n-well
XMB DB OUTS SB SB sg13_lv_pmos w=96u l=1u ng=8 ad=16.32p as=20.4p pd=50.72u ps=63.4u ; twice XMA, so side B carries the larger share with OUT at VSG
XRD SA SB VSS rppd w=0.5u l=17u b=0 ; about 9 kohm, sets R_T near 50 kohm at tt with the wider XMB

* NMOS MIRRORS
XNMA DA DA VSS VSS sg13_lv_nmos w=10.6u l=4u ng=2 ad=1.802p as=3.604p pd=6.03u ps=12.06u ; diode A, density of the kb_ota copies, 4 um long against flicker
XNMB DB DB VSS VSS sg13_lv_nmos w=10.6u l=4u ng=2 ad=1.802p as=3.604p pd=6.03u ps=12.06u ; diode B, matched to XNMA

* TURNAROUND
XNCT TB VCD ZB VSS sg13_lv_nmos w=39u l=1u ng=3 ad=8.84p as=8.84p pd=27.36u ps=27.36u ; cascode, 13 um fingers at 0.8 of the kb_ota density, which keeps XNMO saturated at full scale
XNMT ZB DB VSS VSS sg13_lv_nmos w=4.51u l=4u ng=1 ad=1.533p as=1.533p pd=9.7u ps=9.7u ; copy of side B, 0.43:1
XPT TB TB RT VDD sg13_lv_pmos w=9.6u l=2u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u ; diode, density of the kb_ota output sources, 2 um long against flicker
XRT VDD RT VSS rppd w=0.5u l=47.5u b=0 ; degeneration, 0.1 V at 4.2 uA

* CENTRED OUTPUT
* OUT carries a B share of 0.43 against an A share of 0.57, so it is zero with side B at 0.57 of
* the tail, which XMB at twice XMA gives with OUT near VSG. The pair balances near 0.7 uA of input,
* so the swing from dark to full scale runs across the middle of its curve, and its curvature
* adds little second harmonic. The tail current and its noise reach both sides alike and cancel.
XNCO OUT VCD YO VSS sg13_lv_nmos w=39u l=1u ng=3 ad=8.84p as=8.84p pd=27.36u ps=27.36u ; cascode, matched to XNCT
XNMO YO DA VSS VSS sg13_lv_nmos w=6.09u l=4u ng=1 ad=2.071p as=2.071p pd=12.86u ps=12.86u ; copy of side A, 0.57:1; ratio with XNMT set for OUT at VSG at tt
XPO OUT TB RO VDD sg13_lv_pmos w=9.6u l=2u ng=1 ad=3.264p as=3.264p pd=19.88u ps=19.88u ; copy of side B, matched to XPT
XRO VDD RO VSS rppd w=0.5u l=47.5u b=0 ; matched to XRT

* CASCODE BIAS
XPC VCD IB VDD VDD sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; one unit, about 1 uA
XND VCD VCD VSS VSS sg13_lv_nmos w=1u l=7.7u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; slightly denser than in kb_ota, because XNMO takes 1.4 times its rest current at full scale

* HOLD CLAMP
XSH OUT HOLD VSG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; ties OUT to VSG
XSD OUT HOLDB OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half-size dummy takes back the clamp's charge

* WIRING
XWIB IB VSS cparasitic c=5f
XWVCD VCD VSS cparasitic c=3f
XWDA DA VSS cparasitic c=5f
XWDB DB VSS cparasitic c=5f
XWTB TB VSS cparasitic c=3f

.ends kb_otr
