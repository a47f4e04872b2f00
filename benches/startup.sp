kaybiq startup: supply ramp, then PD release; every bias current within 1% of final, and its final within 5% of the operating point
.include params.spi
.include env.spi
.include dut.spi

* The supply ramps in 10 us with PD held high, then PD falls at 12 us. The DC values set the
* operating point with PD low that the final currents are compared with.
Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
Vpd pd_drive 0 dc 0 pwl(0 0 10u {vdd} 12u {vdd} 12.001u 0)
Vtest test_drive 0 0
Iph IN 0 dc 0.5u

.control
set wr_singlescale
set wr_vecnames
save @n.xdut.xbias.xcf1b.nsg13_lv_nmos[ids] @n.xdut.xbias.xcf1t0.nsg13_lv_nmos[ids] @n.xdut.xbias.xcf1t1.nsg13_lv_nmos[ids] @n.xdut.xbias.xcf1t2.nsg13_lv_nmos[ids] @n.xdut.xbias.xcf1t3.nsg13_lv_nmos[ids]
save @n.xdut.xbias.xcf2b.nsg13_lv_nmos[ids] @n.xdut.xbias.xcf2t0.nsg13_lv_nmos[ids] @n.xdut.xbias.xcf2t1.nsg13_lv_nmos[ids] @n.xdut.xbias.xcf2t2.nsg13_lv_nmos[ids] @n.xdut.xbias.xcf2t3.nsg13_lv_nmos[ids]
save @n.xdut.xbias.xcr.nsg13_lv_nmos[ids] @n.xdut.xbias.xmc.nsg13_lv_nmos[ids] @n.xdut.xbias.xmch1.nsg13_lv_nmos[ids] @n.xdut.xbias.xct.nsg13_lv_nmos[ids]

* OPERATING POINT
op
.include bias_currents.spi
echo "bias_op: ibf1 $&i_ibf1"
echo "bias_op: ibf2 $&i_ibf2"
echo "bias_op: ibr $&i_ibr"
echo "bias_op: ibc $&i_ibc"
echo "bias_op: ibt $&i_ibt"

* START-UP
tran 5n 20u
.include bias_currents.spi
wrdata startup.txt i_ibf1 i_ibf2 i_ibr i_ibc i_ibt
echo "mark: release 12e-6"
.endc
.end
