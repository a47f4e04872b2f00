* REFERENCE
* IREF is PTAT, drawn from the supply, and follows PD as the chip's bias generator does, unless
* iref_on leaves it on as a chip reference shared with other blocks would be.
* The PD factor is a smooth step, because a max() or min() kink at the operating point stops Newton.
* The last factor is the source's compliance at VDD; without it Newton's first steps can drive IREF far above the supply.
Bref VDD IREF I = iref_nom*(273.15+temper)/300.15 * ({iref_on} + (1 - {iref_on})/(1 + exp((v(pd_drive) - vdd/2)/0.02))) * (1 - exp((v(IREF) - v(VDD))/0.05))
* The reference's own output resistance. Without it IREF floats once the compliance factor shuts the source, and Newton loses the node.
Rref VDD IREF 100meg
Btemp temp_probe 0 V = temper
Rtemp temp_probe 0 1meg

* SIGNAL GROUND
Vsg vsg_drive 0 {vsg}
Rsg vsg_drive VSG 2k

* CONTROL PINS
Rpd pd_drive PD 1k
Rtest test_drive TEST 1k
Vtrim3 trim3_drive 0 {vdd*floor(code/8)}
Vtrim2 trim2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0_drive 0 {vdd*(code-2*floor(code/2))}
Rtrim3 trim3_drive TRIM3 1k
Rtrim2 trim2_drive TRIM2 1k
Rtrim1 trim1_drive TRIM1 1k
Rtrim0 trim0_drive TRIM0 1k

* SENSOR
Csensor IN 0 10p
Rsensor IN 0 100meg

* TRIM INPUT
* Held at zero except while the trim search brings the sensor current to 0.5 uA.
Itrim IN 0 dc 0
Vinput_dc input_dc_probe 0 {input_dc}

