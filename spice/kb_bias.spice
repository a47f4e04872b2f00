.subckt kb_bias IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1 IBF2 IBR IBC IBT PDX PDXB HOLD HOLDB TSTX TSTXB VDD VSS

* INPUT BUFFERS
XIPD1N PDN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                           ; pin buffer, low leakage
XIPD1P PDN PD VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                              ; pin buffer, low leakage
XIPD2N PDX PDN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u                          ; drives switches in every block
XIPD2P PDX PDN VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u                           ; drives switches in every block
XIPD3N PDXB PDX VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u                         ; drives switches in every block
XIPD3P PDXB PDX VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u                          ; drives switches in every block
XITS1N TSTN TEST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                        ; pin buffer, low leakage
XITS1P TSTN TEST VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                           ; pin buffer, low leakage
XITS2N TSTX TSTN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u                        ; drives the inject switch
XITS2P TSTX TSTN VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u                         ; drives the inject switch
XITS3N TSTXB TSTX VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u                       ; drives the inject switch
XITS3P TSTXB TSTX VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u                        ; drives the inject switch

* TRIM DECODE
* A bit switch is closed only when the bit is set and PD is low, so a set bit never opens a leak path in power-down.
XITR0N TRN0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                       ; pin buffer, low leakage
XITR0P TRN0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          ; pin buffer, low leakage
XNR0A TEN0 TRN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                         ; nor pull-down
XNR0B TEN0 PDX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                          ; nor pull-down
XNR0C TNR0 PDX VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                               ; series pull-up, twice the inverter
XNR0D TEN0 TRN0 TNR0 VDD sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                             ; series pull-up, twice the inverter
XITR1N TRN1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                       ; pin buffer, low leakage
XITR1P TRN1 TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          ; pin buffer, low leakage
XNR1A TEN1 TRN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                         ; nor pull-down
XNR1B TEN1 PDX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                          ; nor pull-down
XNR1C TNR1 PDX VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                               ; series pull-up, twice the inverter
XNR1D TEN1 TRN1 TNR1 VDD sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                             ; series pull-up, twice the inverter
XITR2N TRN2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                       ; pin buffer, low leakage
XITR2P TRN2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          ; pin buffer, low leakage
XNR2A TEN2 TRN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                         ; nor pull-down
XNR2B TEN2 PDX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                          ; nor pull-down
XNR2C TNR2 PDX VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                               ; series pull-up, twice the inverter
XNR2D TEN2 TRN2 TNR2 VDD sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                             ; series pull-up, twice the inverter
XITR3N TRN3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                       ; pin buffer, low leakage
XITR3P TRN3 TRIM3 VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          ; pin buffer, low leakage
XNR3A TEN3 TRN3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                         ; nor pull-down
XNR3B TEN3 PDX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                          ; nor pull-down
XNR3C TNR3 PDX VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                               ; series pull-up, twice the inverter
XNR3D TEN3 TRN3 TNR3 VDD sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                             ; series pull-up, twice the inverter

* REFERENCE
* The stacked diode holds NCAS one cascode Vgs above NGATE, so every copy's mirror device sees the diode's own drain voltage.
* IREF enters through a series cut that opens in power-down, so a chip reference left on draws nothing here.
XCUT NCAS PDX IREF VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u                            ; series cut, wide for a small drop at 0.8 V of gate drive
XBREF NCAS NCAS NGATE VSS sg13_lv_nmos w=43.75u l=2u ng=87 ad=14.875p as=14.875p pd=146.66u ps=146.66u                 ; cascode bias diode, copy density
XMREF NGATE NGATE QREF VSS sg13_lv_nmos w=43.5u l=4u ng=87 ad=14.79p as=14.79p pd=146.16u ps=146.16u                   ; 87.5 fingers carry IREF, long for matching
XMREFH1 NGATE NGATE HREF VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                         ; half finger, upper
XMREFH2 HREF NGATE QREF VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                          ; half finger, lower
XSREF QREF PDXB VSS VSS sg13_lv_nmos w=6.56u l=0.13u ng=3 ad=2.2304p as=2.2304p pd=15.16u ps=15.16u                    ; dummy of the copy switches
XPREFC NCAS PDX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                         ; cascode line pull-down behind the cut
XPREFG NGATE PDX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                        ; gate line pull-down, small leak onto IREF
XCP1 IREF VSS cparasitic c=10f
XCP8 NCAS VSS cparasitic c=10f
XCP2 NGATE VSS cparasitic c=10f

* FILTER BIAS COPIES
* IBF1 and IBF2 are built alike and interleaved in layout. Base 21 fingers plus 2, 4, 8, 16 per trim bit, 35 fingers (2.0 uA) at code 7.
XCF1B IBF1 NCAS SF1B VSS sg13_lv_nmos w=10.5u l=2u ng=21 ad=3.57p as=3.57p pd=35.28u ps=35.28u                         ; cascode, same density as the diode
XMF1B SF1B NGATE QF1B VSS sg13_lv_nmos w=10.5u l=4u ng=21 ad=3.57p as=3.57p pd=35.28u ps=35.28u                        ; base, 0.6 of nominal
XSF1B QF1B PDXB VSS VSS sg13_lv_nmos w=1.575u l=0.13u ng=1 ad=0.5355p as=0.5355p pd=3.83u ps=3.83u                     ; source switch, same drop per finger
XCF1T0 IBF1 NCAS SF1T0 VSS sg13_lv_nmos w=1u l=2u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u                             ; cascode, same density as the diode
XMF1T0 SF1T0 NGATE QF1T0 VSS sg13_lv_nmos w=1u l=4u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u                           ; trim bit 0
XSF1T0 QF1T0 TEN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u                      ; source switch, same drop per finger
XCF1T1 IBF1 NCAS SF1T1 VSS sg13_lv_nmos w=2u l=2u ng=4 ad=0.68p as=0.68p pd=6.72u ps=6.72u                             ; cascode, same density as the diode
XMF1T1 SF1T1 NGATE QF1T1 VSS sg13_lv_nmos w=2u l=4u ng=4 ad=0.68p as=0.68p pd=6.72u ps=6.72u                           ; trim bit 1
XSF1T1 QF1T1 TEN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                       ; source switch, same drop per finger
XCF1T2 IBF1 NCAS SF1T2 VSS sg13_lv_nmos w=4u l=2u ng=8 ad=1.36p as=1.36p pd=13.44u ps=13.44u                           ; cascode, same density as the diode
XMF1T2 SF1T2 NGATE QF1T2 VSS sg13_lv_nmos w=4u l=4u ng=8 ad=1.36p as=1.36p pd=13.44u ps=13.44u                         ; trim bit 2
XSF1T2 QF1T2 TEN2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u                       ; source switch, same drop per finger
XCF1T3 IBF1 NCAS SF1T3 VSS sg13_lv_nmos w=8u l=2u ng=16 ad=2.72p as=2.72p pd=26.88u ps=26.88u                          ; cascode, same density as the diode
XMF1T3 SF1T3 NGATE QF1T3 VSS sg13_lv_nmos w=8u l=4u ng=16 ad=2.72p as=2.72p pd=26.88u ps=26.88u                        ; trim bit 3
XSF1T3 QF1T3 TEN3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u                       ; source switch, same drop per finger
XCF2B IBF2 NCAS SF2B VSS sg13_lv_nmos w=10.5u l=2u ng=21 ad=3.57p as=3.57p pd=35.28u ps=35.28u                         ; cascode, same density as the diode
XMF2B SF2B NGATE QF2B VSS sg13_lv_nmos w=10.5u l=4u ng=21 ad=3.57p as=3.57p pd=35.28u ps=35.28u                        ; base, 0.6 of nominal
XSF2B QF2B PDXB VSS VSS sg13_lv_nmos w=1.575u l=0.13u ng=1 ad=0.5355p as=0.5355p pd=3.83u ps=3.83u                     ; source switch, same drop per finger
XCF2T0 IBF2 NCAS SF2T0 VSS sg13_lv_nmos w=1u l=2u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u                             ; cascode, same density as the diode
XMF2T0 SF2T0 NGATE QF2T0 VSS sg13_lv_nmos w=1u l=4u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u                           ; trim bit 0
XSF2T0 QF2T0 TEN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u                      ; source switch, same drop per finger
XCF2T1 IBF2 NCAS SF2T1 VSS sg13_lv_nmos w=2u l=2u ng=4 ad=0.68p as=0.68p pd=6.72u ps=6.72u                             ; cascode, same density as the diode
XMF2T1 SF2T1 NGATE QF2T1 VSS sg13_lv_nmos w=2u l=4u ng=4 ad=0.68p as=0.68p pd=6.72u ps=6.72u                           ; trim bit 1
XSF2T1 QF2T1 TEN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                       ; source switch, same drop per finger
XCF2T2 IBF2 NCAS SF2T2 VSS sg13_lv_nmos w=4u l=2u ng=8 ad=1.36p as=1.36p pd=13.44u ps=13.44u                           ; cascode, same density as the diode
XMF2T2 SF2T2 NGATE QF2T2 VSS sg13_lv_nmos w=4u l=4u ng=8 ad=1.36p as=1.36p pd=13.44u ps=13.44u                         ; trim bit 2
XSF2T2 QF2T2 TEN2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u                       ; source switch, same drop per finger
XCF2T3 IBF2 NCAS SF2T3 VSS sg13_lv_nmos w=8u l=2u ng=16 ad=2.72p as=2.72p pd=26.88u ps=26.88u                          ; cascode, same density as the diode
XMF2T3 SF2T3 NGATE QF2T3 VSS sg13_lv_nmos w=8u l=4u ng=16 ad=2.72p as=2.72p pd=26.88u ps=26.88u                        ; trim bit 3
XSF2T3 QF2T3 TEN3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u                       ; source switch, same drop per finger

* FIXED COPIES
XCR IBR NCAS SR VSS sg13_lv_nmos w=17.5u l=2u ng=35 ad=5.95p as=5.95p pd=58.8u ps=58.8u                                ; cascode, same density as the diode
XMR SR NGATE QR VSS sg13_lv_nmos w=17.5u l=4u ng=35 ad=5.95p as=5.95p pd=58.8u ps=58.8u                                ; 35 fingers, 2.0 uA
XSR QR PDXB VSS VSS sg13_lv_nmos w=2.625u l=0.13u ng=1 ad=0.8925p as=0.8925p pd=5.93u ps=5.93u                         ; source switch, same drop per finger
* The IBC copy has no cascode, because the follower's replica diode leaves IBC near 0.27 V at ss, 1.14 V, 85 C.
XMC IBC NGATE QC VSS sg13_lv_nmos w=43.5u l=4u ng=87 ad=14.79p as=14.79p pd=146.16u ps=146.16u                          ; 87.5 fingers, 5.0 uA
XMCH1 IBC NGATE HC VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                                ; half finger, upper
XMCH2 HC NGATE QC VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                                ; half finger, lower
XSC QC PDXB VSS VSS sg13_lv_nmos w=6.56u l=0.13u ng=3 ad=2.2304p as=2.2304p pd=15.16u ps=15.16u                        ; source switch, same drop per finger

* TEST COPY
* IBT follows the trim as an eighth of a copy of IBF2, so the test step takes the same share of the
* OTA bias at every code. The copy's segments match IBF2's, and a PMOS mirror of 8:1 divides it.
* Stacks of filter fingers gave the eighth without the copy's current, but their inner nodes cost
* the operating point of mismatch samples at ss, -20 C.
XMTB SB NGATE QTB VSS sg13_lv_nmos w=10.5u l=4u ng=21 ad=3.57p as=3.57p pd=35.28u ps=35.28u                           ; base, as XMF2B
XSTB QTB PDXB VSS VSS sg13_lv_nmos w=1.575u l=0.13u ng=1 ad=0.5355p as=0.5355p pd=3.83u ps=3.83u                      ; source switch, same drop per finger
XMTT0 SB NGATE QTT0 VSS sg13_lv_nmos w=1u l=4u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u                               ; trim bit 0
XSTT0 QTT0 TEN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u                       ; source switch, same drop per finger
XMTT1 SB NGATE QTT1 VSS sg13_lv_nmos w=2u l=4u ng=4 ad=0.68p as=0.68p pd=6.72u ps=6.72u                               ; trim bit 1
XSTT1 QTT1 TEN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                        ; source switch, same drop per finger
XMTT2 SB NGATE QTT2 VSS sg13_lv_nmos w=4u l=4u ng=8 ad=1.36p as=1.36p pd=13.44u ps=13.44u                             ; trim bit 2
XSTT2 QTT2 TEN2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u                        ; source switch, same drop per finger
XMTT3 SB NGATE QTT3 VSS sg13_lv_nmos w=8u l=4u ng=16 ad=2.72p as=2.72p pd=26.88u ps=26.88u                            ; trim bit 3
XSTT3 QTT3 TEN3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u                        ; source switch, same drop per finger
XCTB PT NCAS SB VSS sg13_lv_nmos w=10.5u l=2u ng=21 ad=3.57p as=3.57p pd=35.28u ps=35.28u                             ; cascode, holds SB at the filter copies' drain level
XPTD PT PT VDD VDD sg13_lv_pmos w=12u l=2u ng=8 ad=4.08p as=4.08p pd=26.72u ps=26.72u                                ; divider diode, 8 units
XPTO NT PT VDD VDD sg13_lv_pmos w=1.4u l=2u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u                                ; divider copy, one unit drawn 7% narrow, so IBT is IBF2/8.6, 0.25 uA at code 8
XNTD NT NT VSS VSS sg13_lv_nmos w=1u l=4u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u                                   ; sink diode
XMT ST NT VSS VSS sg13_lv_nmos w=1u l=4u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u                                    ; sink copy, 1:1
XCT IBT NCAS ST VSS sg13_lv_nmos w=2.19u l=2u ng=4 ad=0.7446p as=0.7446p pd=7.1u ps=7.1u                               ; cascode
XUT PT PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                              ; divider off in power-down, short for leakage

* WAKE TIMER
XCH PG NCAS SH VSS sg13_lv_nmos w=2u l=2u ng=4 ad=0.68p as=0.68p pd=6.72u ps=6.72u                                     ; cascode, same density as the diode
XMH SH NGATE QH VSS sg13_lv_nmos w=2u l=4u ng=4 ad=0.68p as=0.68p pd=6.72u ps=6.72u                                    ; 4 fingers, 0.23 uA charge current
XSH QH PDXB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                             ; source switch, same drop per finger
XPDIO PG PG VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                    ; long for a steady charge current
XPCHG CAPN PG VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u                                  ; long for a steady charge current
XPGUP PG PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                              ; parks PG at VDD in power-down
XNRST CAPN PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u                            ; cap reset, short for low leakage
XCHOLD CAPN VSS cap_cmim w=19u l=19u ; 0.54 pF sets t_hold with the charge current, long enough for IBC and the follower gate to settle
XCP3 PG VSS cparasitic c=5f
XCP4 CAPN VSS cparasitic c=5f

* HOLD SCHMITT TRIGGER
* Long PMOS in the input stage limit the crossbar current on the slow ramp.
XSTN1 STNM CAPN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                         ; Schmitt input, short for low leakage
XSTN2 HS CAPN STNM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                          ; Schmitt input, short for low leakage
XSTP1 STPM CAPN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                            ; Schmitt input, long against crossbar current
XSTP2 HS CAPN STPM VDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u                             ; Schmitt input, long against crossbar current
XSTN3 VDD HS STNM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u                          ; weak feedback, sets the hysteresis
XSTP3 VSS HS STPM VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u                           ; weak feedback, sets the hysteresis
* HOLDB is a NAND of the timer and PDXB, so HOLD rises as PD falls and the clamps stay open in
* power-down: closed there, they tied the filter nodes to VSG while the OTA and transconductor
* supplies were cut, and VSG fed the unpowered blocks through them.
XIHD1N HOLDB HS NHD VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u                         ; NAND, twice the inverter's width for the same pull-down in series
XIHD3N NHD PDXB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u                         ; NAND, opens HOLD's pull-down in power-down
XIHD1P HOLDB HS VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u                          ; NAND, timer side
XIHD3P HOLDB PDXB VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u                        ; NAND, holds HOLDB high in power-down
XIHD2N HOLD HOLDB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u                       ; drives the hold switches
XIHD2P HOLD HOLDB VDD VDD sg13_lv_pmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u                        ; drives the hold switches
XCP5 HS VSS cparasitic c=2f
XCP6 STNM VSS cparasitic c=1f
XCP7 STPM VSS cparasitic c=1f
XCPH NHD VSS cparasitic c=1f

.ends kb_bias
