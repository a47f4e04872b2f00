kaybiq idd: supply current active and in power-down, reference current included
.include params.spi
.include supply.spi
.include env.spi
.include dut.spi
* Active from 2 us, power-down from 12 us; each figure is the mean over the last microsecond.
* VSG's source current is recorded as well: it feeds the HOLD clamps, and what the IP draws from it counts.
Vpd pd_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 12u 0 12.001u {vdd})
Vtest test_drive 0 0
Iph IN 0 dc 0

.control
set wr_singlescale
set wr_vecnames
tran 10n 30u
wrdata idd.txt i(Vdd) i(Vsg)
echo "mark: active_end 12e-6"
echo "mark: pd_end 30e-6"
.endc
.end
