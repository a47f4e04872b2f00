kaybiq op: saturation margin of every conducting MOS at rest and at full scale, after trim
.include params.spi
.param input_dc=0
.include supply.spi
.include env.spi
.include dut.spi
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0 ac 1

.control
.include trim.spi

* AT REST
op
echo "op: rest"
show n : vds vgs vdss ids l
echo "op: end"

* AT FULL SCALE
alter iph dc = 1.25u
op
echo "op: full"
show n : vds vgs vdss ids l
echo "op: end"
.endc
.end
