kaybiq thd: 0.5 uA at 20 kHz on 0.75 uA DC, three periods after settling
.include params.spi
.param input_dc=0.75u
.include supply.spi
.include env.spi
.include dut.spi
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0.75u ac 1 sin(0.75u 0.5u 20k)

.control
set wr_singlescale
set wr_vecnames
.include trim.spi

tran 20n 160u 0 20n
let v_out_sg = v(OUT)-v(VSG)
wrdata thd.txt v_out_sg
echo "mark: frequency 20e3"
echo "mark: start 10e-6"
echo "mark: periods 3"
.endc
.end
