kaybiq powerup: VDD from 0 in 20 us with PD low and 0.5 uA in, V(OUT) within 1% of final after VDD reaches 1.14 V
.include params.spi
.param input_dc=0.5u
.include env.spi
.include dut.spi
* The trim search runs on the DC value; the transient starts from 0 V.
Vdd VDD 0 dc {vdd} pwl(0 0 20u {vdd})
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0.5u ac 1

.control
set wr_singlescale
set wr_vecnames
.include trim.spi

tran 5n 50u
let v_out_sg = v(OUT)-v(VSG)
let v_supply = v(VDD)
wrdata powerup.txt v_out_sg v_supply
.endc
.end
