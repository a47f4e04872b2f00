kaybiq pulse: two wake cycles over 0.25 uA ambient, LED pulses of 1.0 and 0.5 uA
.include params.spi
.param input_dc=0.25u
.include supply.spi
.include env.spi
.include dut.spi
* The deck starts active so the trim search has an operating point, and PD is asserted from 0.5 us.
* PD falls at 2 us and 22 us. Ambient is sampled 6 us later, then the LED is on for 4 us.
Vpd pd_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 2u {vdd} 2.001u 0 13u 0 13.001u {vdd} 22u {vdd} 22.001u 0 33u 0 33.001u {vdd})
Vtest test_drive 0 0
Iambient IN 0 dc 0.25u ac 1
Iled IN 0 pwl(0 0 8u 0 8.02u 1u 12u 1u 12.02u 0 28u 0 28.02u 0.5u 32u 0.5u 32.02u 0)

.control
set wr_singlescale
set wr_vecnames
.include trim.spi

tran 5n 34u
let v_out_sg = v(OUT)-v(VSG)
wrdata pulse.txt v_out_sg
echo "mark: ambient1 8e-6"
echo "mark: led1 12e-6"
echo "mark: ambient2 28e-6"
echo "mark: led2 32e-6"
echo "job: ambient 0.25 uA, LED pulses 1.0 uA then 0.5 uA, LED minus ambient expected at 50 mV and 25 mV"
.endc
.end
