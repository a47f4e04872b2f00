.subckt kb_cf IN INS OUTC IB PDX PDXB HOLD HOLDB VDD VSS

* BIAS INPUT AND GATE REPLICA
* IB itself runs through the replica diode, so the replica costs no current of its own. Its short
* channel keeps the IN drop (0.24 to 0.35 V below VDD) within the window from -20 C to 85 C.
XPB IB IB VDD VDD sg13_lv_pmos w=0.45u l=0.5u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u ; sets IN 0.28 V below VDD at tt
XPR NX IB VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; about 2.4 uA into the reference, long for low flicker
XPD PDM IB VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; about 1.5 uA keeps the dump diode defined

* GATE FILTER
* The bypass is closed while HOLD is high, so VG settles through the replica's 1/gm at wake-up.
XRF IB VG VSS rhigh w=0.5u l=45u b=19 ; 2.7 Mohm, leaves 0.2 nA of its own noise at IN
XCF VG VDD cap_cmim w=44.7u l=44.7u ; 3 pF, referred to VDD so IN follows the supply
XSFN IB HOLD VG VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; bypass, short for small charge
XSFP IB HOLDB VG VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; bypass, short for small charge

* NMOS REFERENCE
* The diodes run at a higher density than the sink units, so they stay clear of their saturation
* voltage at ff 85 C. The ratio K rests on the sink units alone, which share NY.
XK0 NX NX NY VSS sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; cascode gate, holds DA above NY by the sink units' saturation voltage at ff 1.14 V
XN0 NY NY S0 VSS sg13_lv_nmos w=12u l=4u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u ; reference diode, long for matching
XR0 S0 VSS VSS rppd w=1u l=70u b=0 ; 18 kohm, sets the sink units near 2.3 uA at tt

* FOLLOWER
XS1 IN A VDD VDD sg13_lv_pmos w=3.75u l=2.5u ng=1 ad=1.275p as=1.275p pd=8.18u ps=8.18u ; shunt unit, 0.2 V overdrive, long against flicker
XS2 IN A VDD VDD sg13_lv_pmos w=3.75u l=2.5u ng=1 ad=1.275p as=1.275p pd=8.18u ps=8.18u ; shunt unit, 0.2 V overdrive, long against flicker
XF1 A VG INS VDD sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; follower unit, weak inversion for gm
XF2 A VG INS VDD sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; follower unit, weak inversion for gm
XSWA A PDXB AC VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; power-down cut, wide for a small drop
XKA1 AC NX DA VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode unit, density of XK0
XKA2 AC NX DA VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode unit, density of XK0
XNA1 DA NY SA VSS sg13_lv_nmos w=32u l=4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; sink unit, low density for a low saturation voltage
XNA2 DA NY SA VSS sg13_lv_nmos w=32u l=4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; sink unit, low density for a low saturation voltage
XRA1 SA VSS VSS rppd w=1u l=150u b=0 ; 39 kohm degeneration unit, 0.1 V at 2.5 uA
XRA2 SA VSS VSS rppd w=1u l=150u b=0 ; 39 kohm degeneration unit, 0.1 V at 2.5 uA

* LOOP COMPENSATION
XRZ A AZ VSS rppd w=0.5u l=90u b=0 ; 47 kohm, about 50 degrees of margin or more at every corner and crossing with XCZ
XCZ AZ VDD cap_cmim w=28.28u l=28.28u ; 1.2 pF, zero near 2.8 MHz; at 2.4 pF the zero sat near f0 and the corners of R and C moved the follower's phase there

* OUTPUT COPY
* Five units against two give K = 2.5, and every unit copies its twin in the follower branch.
XC1 C A VDD VDD sg13_lv_pmos w=3.75u l=2.5u ng=1 ad=1.275p as=1.275p pd=8.18u ps=8.18u ; shunt unit
XC2 C A VDD VDD sg13_lv_pmos w=3.75u l=2.5u ng=1 ad=1.275p as=1.275p pd=8.18u ps=8.18u ; shunt unit
XC3 C A VDD VDD sg13_lv_pmos w=3.75u l=2.5u ng=1 ad=1.275p as=1.275p pd=8.18u ps=8.18u ; shunt unit
XC4 C A VDD VDD sg13_lv_pmos w=3.75u l=2.5u ng=1 ad=1.275p as=1.275p pd=8.18u ps=8.18u ; shunt unit
XC5 C A VDD VDD sg13_lv_pmos w=3.75u l=2.5u ng=1 ad=1.275p as=1.275p pd=8.18u ps=8.18u ; shunt unit
XMC1 S VG C VDD sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; follower unit, holds C at the IN level
XMC2 S VG C VDD sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; follower unit, holds C at the IN level
XMC3 S VG C VDD sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; follower unit, holds C at the IN level
XMC4 S VG C VDD sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; follower unit, holds C at the IN level
XMC5 S VG C VDD sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; follower unit, holds C at the IN level

* RETURN SINK
* Cascoded like the follower sink, so each sink unit sees the drain level of its twin and the
* standing currents cancel whatever the N1 level. N1 rests above VSG, which leaves the room.
XKO1 S NX DO VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode unit, density of XKA1
XKO2 S NX DO VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode unit
XKO3 S NX DO VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode unit
XKO4 S NX DO VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode unit
XKO5 S NX DO VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode unit
XNO1 DO NY SO VSS sg13_lv_nmos w=32u l=4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; sink unit
XNO2 DO NY SO VSS sg13_lv_nmos w=32u l=4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; sink unit
XNO3 DO NY SO VSS sg13_lv_nmos w=32u l=4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; sink unit
XNO4 DO NY SO VSS sg13_lv_nmos w=32u l=4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; sink unit
XNO5 DO NY SO VSS sg13_lv_nmos w=32u l=4u ng=1 ad=10.88p as=10.88p pd=64.68u ps=64.68u ; sink unit
XRO1 SO VSS VSS rppd w=1u l=150u b=0 ; degeneration unit
XRO2 SO VSS VSS rppd w=1u l=150u b=0 ; degeneration unit
XRO3 SO VSS VSS rppd w=1u l=150u b=0 ; degeneration unit
XRO4 SO VSS VSS rppd w=1u l=150u b=0 ; degeneration unit
XRO5 SO VSS VSS rppd w=1u l=150u b=0 ; degeneration unit

* OUTPUT STEERING
XHO S HOLDB OUTC VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; output switch, 6 mV at full scale
XHD S HOLD DUMP VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; dump switch, takes the recharge current
XPDS DUMP HOLDB PDM VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; dump bias only while HOLD is high
XND DUMP DUMP VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; dump diode near the OUTC level

* POWER-DOWN
XUB IB PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; mirrors off, short for leakage
XUG VG PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; followers off, short for leakage
XUA A PDXB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; shunt and copy off, short for leakage
XDX NX PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cascode gates low, short for leakage
XDY NY PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sink gates low, short for leakage
XDI IN PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; sensor to ground, short for leakage

* WIRING
XWA A VSS cparasitic c=5f
XWS S VSS cparasitic c=8f
XWDO DO VSS cparasitic c=5f
XWC C VSS cparasitic c=5f
XWVG VG VSS cparasitic c=3f
XWNY NY VSS cparasitic c=5f
XWIN IN VSS cparasitic c=5f

.ends kb_cf
