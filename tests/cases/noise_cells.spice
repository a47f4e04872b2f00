* The cells of bench noise
* kb_core, extracted by Magic
.subckt kb_core IN OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDD VSS
X0 vddo vddo vddo vddo sg13_lv_pmos ad=1.36p pd=8.68u as=0.10377n ps=0.64572m w=4u l=1u pre_layout=0
X1 VDD PDXB IBC VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 net_94_07_42_22 net_91_97_4_29 VSS rppd l=37.5u w=1u
X6 xota1_ym xota1_vcd n1 VSS sg13_lv_nmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=1u pre_layout=0
X7 xota2_yp xota2_vcd OUT VSS sg13_lv_nmos ad=4.08p pd=24.68u as=4.08p ps=24.68u w=12u l=1u pre_layout=0
X17 net_94_07_42_22 net_96_17_4_29 VSS rppd l=37.5u w=1u
X19 VSS VSS cap_cmim l=22.3u w=22.3u
X25 n2 VSS cap_cmim l=22.3u w=22.3u
X26 vddo IBF2 IBF2 vddo sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=2u pre_layout=0
X29 VSG HOLD n2 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X37 n2 HOLDB n2 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=9.8664p ps=74.24u w=0.5u l=0.13u pre_layout=0
X48 vddo IBF1 IBF1 vddo sg13_lv_pmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=2u pre_layout=0
X51 xcf_c xcf_vg xcf_s VDD sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u pre_layout=0
X57 VDD PDX vddo VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X114 VSS net_96_17_4_29 VSS rppd l=37.5u w=1u
X133 VSG HOLD n1 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X160 xcf_sa net_91_97_4_29 VSS rppd l=37.5u w=1u
X166 n1 VSS cap_cmim l=22.3u w=22.3u
X237 n1 HOLDB n1 VSS sg13_lv_nmos ad=0.17p pd=1.68u as=18.6984p ps=0.13552m w=0.5u l=0.13u pre_layout=0
Cw0 HOLD HOLDB 9.0562e-14
Cw282 VSS net_100_37_4_72 5.59945e-15
Cw573 net_100_37_4_72 xcf_so 6.736e-17
Rfloat0 net_100_37_4_72 0 1e15
.ends kb_core
