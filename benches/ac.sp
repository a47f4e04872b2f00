kaybiq ac: f0 at -90 degrees of V(OUT)/I(IN) after trim
.include params.spi
.param input_dc=0.5u
.include supply.spi
.include env.spi
.include dut.spi
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc {input_dc} ac 1

.control
set wr_singlescale
set wr_vecnames
.include trim.spi

ac dec 50 10k 100meg
wrdata ac.txt v(OUT)

op
let in_v = v(IN)
let n1_mv = (v(xdut.xcore.n1)-v(VSG))*1000
let n2_mv = (v(xdut.xcore.n2)-v(VSG))*1000
print in_v n1_mv n2_mv
.endc
.end
