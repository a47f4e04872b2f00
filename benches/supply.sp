kaybiq supply: OUT's response to a 10 mV step on VDD that rises in 1 us, 0.5 uA input, after trim
.include params.spi
.param input_dc=0.5u
.include env.spi
.include dut.spi
Vdd VDD 0 dc {vdd} pwl(0 {vdd} 5u {vdd} 6u {vdd+0.01})
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0.5u ac 1

.control
set wr_singlescale
set wr_vecnames
.include trim.spi

tran 5n 12u
let v_out_sg = v(OUT)-v(VSG)
wrdata supply.txt v_out_sg
echo "mark: step 5e-6"
echo "mark: end 12e-6"
.endc
.end
