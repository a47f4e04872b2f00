kaybiq window: node levels at rest and at full scale, and the range of signal ground over which the filter keeps its gain
.include params.spi
.param input_dc=0
.include supply.spi
.include env.spi
.include dut.spi
Vpd pd_drive 0 0
Vtest test_drive 0 0
* Full scale, 1.25 uA, from 2 us to 8 us with 20 ns edges, so N1 swings both ways on the edges.
Iph IN 0 dc 0 ac 1 pwl(0 0 2u 0 2.02u 1.25u 8u 1.25u 8.02u 0)

.control
set wr_singlescale
set wr_vecnames
.include trim.spi

* SWING
tran 5n 14u
let n1_sg = v(xdut.xcore.n1)-v(VSG)
let n2_sg = v(xdut.xcore.n2)-v(VSG)
let out_sg = v(OUT)-v(VSG)
wrdata swing.txt n1_sg n2_sg out_sg
echo "mark: step 2e-6"

* VSG SWEEP
* Gain at 1 kHz holds the DC path, gain at 1 MHz holds both OTAs and the follower.
* The sweep runs to 1.05 V, because the top edge passes 0.85 V at the fast corner, but stops
* 0.2 V under VDD: there every node is against the supply and operating points fail to converge.
setplot const
let nominal = @Vsg[dc]
echo "mark: nominal $&nominal"
let level_end = 1.0501
if $corner_vdd_text - 0.1999 < level_end
  let level_end = $corner_vdd_text - 0.1999
end
let level = 0.05
while level < level_end
  set level_text = "$&level"
  alter @Vsg[dc] = $level_text
  ac dec 1 1k 1meg
  let response = mag(v(OUT))
  let gain_low = response[0]
  let gain_f0 = response[3]
  echo "window: $level_text $&gain_low $&gain_f0"
  setplot const
  let level = level + 0.01
end
.endc
.end
