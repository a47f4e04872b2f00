* run at tt, 1.2 V, 27 C
.include cells.spice
.param vdd=1.2
Vdd VDD 0 {vdd}
Bref VDD IREF I = iref_nom*(273.15+temper)/300.15 * (1 - exp((v(IREF) - v(VDD))/0.05))
.subckt kaybiq IN OUT VSG IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xbias IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1 IBF2 IBR IBC IBT PDX PDXB HOLD HOLDB TSTX TSTXB VDD VSS kb_bias
xcore IN OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDD VSS kb_core
xotr OUT VSG IBR HOLD HOLDB VDDR VSS kb_otr
xswr VDDR PDX VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=1.7p pd=13.36u ps=13.36u
xw_ibf1 IBF1 VSS cparasitic c=10f
.ends kaybiq
Xdut IN OUT VSG IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 VDD 0 kaybiq
Cload OUT 0 0.1p
.control
op
show n : vds vgs vdss ids l
.endc
.end
