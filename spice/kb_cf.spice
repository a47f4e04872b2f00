.subckt kb_cf IN INS OUTC IB PDX PDXB HOLD HOLDB VDD VSS

* BIAS INPUT
XPB IB IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode for the 5 uA sink, 0.3 V overdrive
XPR NX IB VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half current into the NMOS reference

* NMOS REFERENCE
XRLV NX NY VSS rppd w=0.5u l=60u b=0 ; cascode gate offset, keeps sinks saturated
XNC0 NY NX NZ0 VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode, same density as the sink cascodes
XNB0 NZ0 NY VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; reference, same density as the sinks

* FOLLOWER
XS IN A VDD VDD sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; shunt, gm for loop gain at 4 MHz
XM1 AM VGR INS VDD sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=10.68u ps=21.36u ; follower, weak inversion for gm
XSWM A PDX AM VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; power-down cut, wide so its drop leaves the follower saturated
XSWA A PDXB AC VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; power-down cut, short for leakage
XNCA AC NX DA VSS sg13_lv_nmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; cascode, matched to the return sink cascode
XNBA DA NY VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; follower sink, long for matching and noise

* LOOP COMPENSATION
XRZ A AZ VSS rppd w=0.5u l=80u b=0 ; zero resistor, 61 degrees of margin at tt
XCZ AZ VDD cap_cmim w=30u l=30u ; zero capacitor

* OUTPUT COPY
XC C A VDD VDD sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; matched to the shunt
XMC S VGR C VDD sg13_lv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=10.68u ps=21.36u ; holds the copy drain at IN, matched to the follower
XNCO S NX DO VSS sg13_lv_nmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u ; cascode, matched to the follower sink cascode
XNBO DO NY VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; return sink, matched to the follower sink

* OUTPUT STEERING
XHO S HOLDB OUTC VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small charge
XHD S HOLD DUMP VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; short switch, small charge
XPD DUMP IB VDD VDD sg13_lv_pmos w=0.4u l=2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; 1 uA keeps the dump diode defined
XND DUMP DUMP VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; dump diode near the OUTC level

* GATE REPLICA
XRD VGR VGR VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; sets IN 0.2 to 0.3 V below VDD, inside the shunt gate drop at ff 85 C
XSWR VGR PDXB RS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; power-down cut, short for leakage
XNR RS NY VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same current as the reference
XCG VGR VDD cap_cmim w=25u l=25u ; bypass, small enough to charge in 0.7 us at wake-up

* POWER-DOWN
XUB IB PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; mirrors off
XUA A PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; shunt and copy off
XUR VGR PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; replica off
XDX NX PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cascode gates low
XDY NY PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sink gates low
XDI IN PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sensor to ground

* WIRING
XWA A VSS cparasitic c=5f
XWS S VSS cparasitic c=5f
XWC C VSS cparasitic c=3f
XWVG VGR VSS cparasitic c=3f
XWNY NY VSS cparasitic c=3f
XWIN IN VSS cparasitic c=5f

.ends kb_cf
