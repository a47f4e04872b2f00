* The cells of bench op
* kb_core, extracted by Magic
.subckt kb_core IN OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDD VSS
X6 xota1_ym xota1_vcd n1 VSS sg13_lv_nmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=1u pre_layout=0
X16 n1 HOLDB xcf_s VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X48 vddo IBF1 IBF1 vddo sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=2u pre_layout=0
X51 xcf_c xcf_vg xcf_s VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X57 VDD PDX vddo VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X160 xcf_sa net_91_97_4_29 VSS rppd l=37.5u w=1u
Cw0 HOLD HOLDB 9.0562e-14
.ends kb_core

* kb_bias, schematic
.subckt kb_bias IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1 IBF2 IBR IBC IBT PDX PDXB HOLD HOLDB TSTX TSTXB VDD VSS
XIPD1N PDN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMR SR NGATE QR VSS sg13_lv_nmos w=17.5u l=4u ng=35 ad=5.95p as=5.95p pd=58.8u ps=58.8u
XSR QR PDXB VSS VSS sg13_lv_nmos w=2.625u l=0.13u ng=1 ad=0.8925p as=0.8925p pd=5.93u ps=5.93u
XMF1T0 SF1T0 NGATE QF1T0 VSS sg13_lv_nmos w=1u l=4u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u
XSF1T0 QF1T0 TEN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMREFH2 HREF NGATE QREF VSS sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends kb_bias

* kb_otr, schematic
.subckt kb_otr OUT VSG IB HOLD HOLDB VDD VSS
XNMO YO DA VSS VSS sg13_lv_nmos w=2.65u l=7.7u ng=1
XRO VDD RO VSS rppd w=0.5u l=47.5u b=0
.ends kb_otr
