.subckt kb_core IN OUT VSG IBF1 IBF2 IBC PDX PDXB HOLD HOLDB VDD VSS

* FOLLOWER
* IN is tied to the follower's sense pin INS at the pad, so both see the sensor.
xcf IN IN N1 IBC PDX PDXB HOLD HOLDB VDD VSS kb_cf

* FILTER OTAS
* OTA1's inputs and outputs are exchanged, which keeps the biquad's signs and puts its resting
* offset above VSG, so N1 rests above VSG and leaves room for the follower's return cascodes.
xota1 VSG N1 N1 N2 IBF1 HOLD HOLDB VDDO VSS kb_ota
xota2 N2 VSG OUT N1 IBF2 HOLD HOLDB VDDO VSS kb_ota

* OTA SUPPLY CUT
* The OTAs have no power-down of their own. Their wide NMOS mirrors and cascodes leak about 100 nA
* each at ff, 85 C with the bias off, so their supply opens in power-down.
xswo VDDO PDX VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.4p as=3.4p pd=26.72u ps=26.72u ; about 1 mV drop at 40 uA

* C1, 4 UNITS OF 0.76 PF
* The unit sets f0 per bias current; at 0.76 pF the extracted core trims near the middle code at tt.
* C2/C1 = 4 rather than 2, so the gain at the -90 degree point stays near 0.707 of DC with the phase outside the biquad.
* C1 and C2 share one centroid in one array inside a ring of dummies.
xc1a N1 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc1b N1 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc1c N1 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc1d N1 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter

* C2, 16 UNITS OF 0.76 PF
xc2a N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2b N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2c N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2d N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2e N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2f N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2g N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2h N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2i N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2j N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2k N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2l N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2m N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2n N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2o N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter
xc2p N2 VSS cap_cmim w=22.44u l=22.44u ; 0.76 pF unit, square for a matched perimeter

* WIRE LOADS
* Schematic runs only. The values come from the extraction of the drawn core and include the plate edges
* and coupling to every neighbour. IN leaves out the 5 fF that kb_cf already carries.
xw_n1 N1 VSS cparasitic c=207f
xw_n2 N2 VSS cparasitic c=243f
xw_out OUT VSS cparasitic c=33f
xw_in IN VSS cparasitic c=35f
.ends kb_core
