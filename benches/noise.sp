kaybiq noise: input-referred current noise from 1 kHz to 1 MHz after trim, a .noise estimate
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

noise v(OUT) Iph dec 20 1k 1meg 1
print all > noise_total.txt
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
