kaybiq tester: f0 from the 10-90% rise of the test-current step against f0 from AC
.include params.spi
.param input_dc=0
.include supply.spi
.include env.spi
.include dut.spi
Vpd pd_drive 0 0
Vtest test_drive 0 pwl(0 0 1u 0 1.001u {vdd})
Iph IN 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
.include trim.spi

ac dec 50 10k 100meg
wrdata ac.txt v(OUT)

tran 1n 4u
let v_out_sg = v(OUT)-v(VSG)
wrdata step.txt v_out_sg
echo "mark: step 1.0005e-6"
.endc
.end
