kaybiq startup: supply ramp, then PD release; every bias current within 1% of final
.include params.spi
.include env.spi
.include ../spice/kb_core.spice
* The top level is wired here with a probe in each bias line.
Xbias IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 ibf1_bias ibf2_bias ibr_bias ibc_bias ibt_bias PDX PDXB HOLD HOLDB TSTX TSTXB VDD 0 kb_bias
Vprobe_ibf1 IBF1 ibf1_bias 0
Vprobe_ibf2 IBF2 ibf2_bias 0
Vprobe_ibr IBR ibr_bias 0
Vprobe_ibc IBC ibc_bias 0
Vprobe_ibt IBT ibt_bias 0
Xcore IN OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDD 0 kb_core
Xotr OUT VSG IBR HOLD HOLDB VDD 0 kb_otr
Xinject IBT IN TSTX TSTXB VDD 0 kb_inject
Xw_ibf1 IBF1 0 cparasitic c=10f
Xw_ibf2 IBF2 0 cparasitic c=10f
Xw_ibr IBR 0 cparasitic c=10f
Xw_ibc IBC 0 cparasitic c=10f
Xw_ibt IBT 0 cparasitic c=10f
Xw_hold HOLD 0 cparasitic c=15f
Xw_holdb HOLDB 0 cparasitic c=15f
Xw_pdx PDX 0 cparasitic c=10f
Xw_pdxb PDXB 0 cparasitic c=10f
Xw_vsg VSG 0 cparasitic c=20f

* The supply ramps in 10 us with PD held high, then PD falls at 12 us.
Vdd VDD 0 pwl(0 0 10u {vdd})
Vpd pd_drive 0 pwl(0 0 10u {vdd} 12u {vdd} 12.001u 0)
Vtest test_drive 0 0
Iph IN 0 dc 0.5u
.control
set wr_singlescale
set wr_vecnames
tran 5n 20u
wrdata startup.txt i(Vprobe_ibf1) i(Vprobe_ibf2) i(Vprobe_ibr) i(Vprobe_ibc) i(Vprobe_ibt)
echo "mark: release 12e-6"
.endc
.end
