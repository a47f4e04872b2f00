kaybiq dc: transimpedance as the DC slope of V(OUT) from 0.25 to 1.25 uA after trim
.include params.spi
.param input_dc=0
.include supply.spi
.include env.spi
.include dut.spi
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
.include trim.spi

dc Iph 0 1.25u 0.05u
let v_out_sg = v(OUT)-v(VSG)
wrdata dc.txt v_out_sg
let in_v_dark = v(IN)[0]
print in_v_dark
.endc
.end
