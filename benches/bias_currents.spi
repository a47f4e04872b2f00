* BIAS LINE CURRENTS
* The drain currents of the copies that feed each line, read inside kb_bias, which is always a
* schematic. The core may be extracted, so nothing is read inside it.
let i_ibf1 = @n.xdut.xbias.xcf1b.nsg13_lv_nmos[ids] + @n.xdut.xbias.xcf1t0.nsg13_lv_nmos[ids] + @n.xdut.xbias.xcf1t1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xcf1t2.nsg13_lv_nmos[ids] + @n.xdut.xbias.xcf1t3.nsg13_lv_nmos[ids]
let i_ibf2 = @n.xdut.xbias.xcf2b.nsg13_lv_nmos[ids] + @n.xdut.xbias.xcf2t0.nsg13_lv_nmos[ids] + @n.xdut.xbias.xcf2t1.nsg13_lv_nmos[ids] + @n.xdut.xbias.xcf2t2.nsg13_lv_nmos[ids] + @n.xdut.xbias.xcf2t3.nsg13_lv_nmos[ids]
let i_ibr = @n.xdut.xbias.xcr.nsg13_lv_nmos[ids]
let i_ibc = @n.xdut.xbias.xmc.nsg13_lv_nmos[ids] + @n.xdut.xbias.xmch1.nsg13_lv_nmos[ids]
let i_ibt = @n.xdut.xbias.xct.nsg13_lv_nmos[ids]
