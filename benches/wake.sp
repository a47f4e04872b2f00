kaybiq wake: PD release to V(OUT) within 1% of final for a 1 uA DC input, after trim
.include params.spi
.param input_dc=1u
.include supply.spi
.include env.spi
.include dut.spi
Vpd pd_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 3u {vdd} 3.001u 0)
Vtest test_drive 0 0
Iph IN 0 dc 1u ac 1

.control
set wr_singlescale
set wr_vecnames
.include trim.spi

tran 5n 15u
let v_out_sg = v(OUT)-v(VSG)
wrdata wake.txt v_out_sg
echo "mark: release 3e-6"
.endc
.end
