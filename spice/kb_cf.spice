.subckt kb_cf IN OUTC IB PDX PDXB HOLD HOLDB VSG VDD VSS

* BIAS INPUT
XPB IB IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; 5 uA at 0.3 V overdrive, matched to mirrors
XPR NX IB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of IB for the NMOS reference

* NMOS REFERENCE
XRLV NX NY VSS rppd w=0.5u l=10u b=0                                                 ; low-voltage cascode offset
XNC0 NY NX NZ0 VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; cascode, low overdrive
XNB0 NZ0 NY VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half of sink, same density

* FOLLOWER
XS IN A VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; shunt, 0.3 V overdrive for noise
XM1 AM VG IN VDD sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u    ; follower, near weak inversion for gm
XSWM A PDX AM VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; power-down cut, VG stays sampled
XSWA A PDXB AC VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; power-down cut, short for leakage
XNCA AC NX DA VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode, matched to output sink
XNBA DA NY VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; IB sink, long for matching and noise

* LOOP COMPENSATION
XRZ A AZ VSS rppd w=0.5u l=50u b=0                                                   ; zero resistor
XCZ AZ VDD cap_cmim w=20u l=20u                                                      ; zero capacitor

* OUTPUT COPY
XC C A VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      ; matched to shunt
XMC S VG C VDD sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u     ; holds copy drain at IN, matched to follower
XNCO S NX DO VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; cascode, matched to follower sink
XNBO DO NY VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; IB return sink, matched to follower sink

* OUTPUT STEERING
XHO S HOLDB OUTC VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small charge
XHD S HOLD DUMP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; short switch, small charge
XPD DUMP IB VDD VDD sg13_lv_pmos w=0.4u l=2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; 1 uA keeps the dump diode defined
XND DUMP DUMP VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; dump diode near OUTC level

* GATE REPLICA
XRD VGR VGR VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; dense diode sets IN below VDD
XSWR VGR PDXB RS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; power-down cut, short for leakage
XNR RS NY VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; half of sink
XSH VGR HOLD VG VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; sample switch, minimum charge
XCG VG VDD cap_cmim w=25u l=25u                                                       ; holds the follower gate after HOLD

* POWER-DOWN
XUB IB PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; mirrors off
XUA A PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; shunt and copy off
XUR VGR PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; replica off
XDX NX PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; cascode gates low
XDY NY PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; sink gates low
XDI IN PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; sensor to ground

* WIRING
XPA A VSS cparasitic c=5f
XPS S VSS cparasitic c=5f
XPC C VSS cparasitic c=3f
XPG VG VSS cparasitic c=3f
XPN NY VSS cparasitic c=3f

.ends kb_cf
