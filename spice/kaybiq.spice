.subckt kaybiq IN OUT VSG IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

xbias IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1 IBF2 IBR IBC IBT PDX PDXB HOLD HOLDB TSTX TSTXB VDD VSS kb_bias
xcore IN OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDD VSS kb_core
* OUT is tied to the transconductor's sense pin OUTS here, as IN is to the follower's in the core.
xotr OUT OUT VSG IBR HOLD HOLDB VDDR VSS kb_otr

* TRANSCONDUCTOR SUPPLY CUT
* As for the OTAs, the transconductor's mirrors leak with the bias off, so its supply opens in power-down.
xswr VDDR PDX VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=1.7p pd=13.36u ps=13.36u ; about 1 mV drop at 25 uA
xinject IBT IN TSTX TSTXB VDD VSS kb_inject

* WIRE LOADS
* Bias and control lines run from the bias block to the core, about 100 um each.
xw_ibf1 IBF1 VSS cparasitic c=10f
xw_ibf2 IBF2 VSS cparasitic c=10f
xw_ibr IBR VSS cparasitic c=10f
xw_ibc IBC VSS cparasitic c=10f
xw_ibt IBT VSS cparasitic c=10f
xw_hold HOLD VSS cparasitic c=15f
xw_holdb HOLDB VSS cparasitic c=15f
xw_pdx PDX VSS cparasitic c=10f
xw_pdxb PDXB VSS cparasitic c=10f
xw_vsg VSG VSS cparasitic c=20f
.ends kaybiq
