kaybiq offset: untrimmed V(OUT) - V(VSG) at zero input
.include params.spi
.include supply.spi
.include env.spi
.include dut.spi
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0

.control
op
let vos_mv = (v(OUT)-v(VSG))*1000
print vos_mv
.endc
.end
