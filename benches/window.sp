kaybiq window: range of signal ground over which the trimmed filter keeps its gain
.include params.spi
.include supply.spi
.include env.spi
.include dut.spi
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0.5u ac 1

.control
.include trim.spi

* VSG SWEEP
* Gain at 1 kHz holds the DC path, gain at 1 MHz holds both OTAs and the follower.
echo "mark: nominal 0.35"
let level = 0.05
while level < 0.8501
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
