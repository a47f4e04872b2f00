kaybiq cfloop: current-follower loop gain with the 10 pF sensor, by voltage and current injection
.include params.spi
.include supply.spi
.include env.spi
Xbias IREF PD TEST TRIM3 TRIM2 TRIM1 TRIM0 IBF1 IBF2 IBR IBC IBT PDX PDXB HOLD HOLDB TSTX TSTXB VDD 0 kb_bias
* The sense pin INS is parted from the pad IN here; in the core the two are one node.
Xcf IN INS cf_out IBC PDX PDXB HOLD HOLDB VDD 0 kb_cf
Vinject INS IN dc 0 ac {inject_v}
Iinject 0 IN dc 0 ac {inject_i}
.param inject_v=1 inject_i=0

* LOADS
* N1 as the filter presents it: 1/gm1 to signal ground, C1 and the idle bias sinks.
Vprobe_out cf_out N1 0
Rn1 N1 VSG 18k
Cn1 N1 0 3p
Rbf1 VDD IBF1 200k
Rbf2 VDD IBF2 200k
Rbr VDD IBR 200k
Rbt VDD IBT 200k
Vpd pd_drive 0 0
Vtest test_drive 0 0
Iph IN 0 dc 0.5u ac 0

.control
set wr_singlescale
set wr_vecnames
op
let in_v = v(IN)
print in_v

* VOLTAGE INJECTION
ac dec 40 1k 1g
let t_voltage = -v(IN)/v(INS)
wrdata loop_voltage.txt t_voltage

* CURRENT INJECTION
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 40 1k 1g
let current_y = -i(Vinject)
let t_current = (1 - current_y)/current_y
wrdata loop_current.txt t_current

* CLOSED-LOOP CURRENT GAIN
alterparam inject_i=0
reset
alter @Iph[acmag] = 1
ac dec 40 1k 1g
let gain = i(Vprobe_out)
wrdata follower_gain.txt gain
.endc
.end
