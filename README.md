# kaybiq

kaybiq is the photodiode front end of a pulsed-LED optical heart-rate channel, built on IHP SG13G2 sg13_lv devices. It turns the photodiode current into a voltage through a second-order low-pass response of 1 MHz and Q = 0.707 with a DC transimpedance of 50 kohm, and it is ready about 2 us after power-down is released, so the channel can sleep between LED pulses. It runs from 1.14 V to 1.32 V between -20 C and 85 C.

The filter is an OTA and current-follower biquad in trans-impedance mode ("A multiple-mode universal biquadratic circuit employing OTAs and CF", Section III) with two grounded cap_cmim capacitors. The two filter OTAs are one cell on one trimmed bias, so f0 follows the bias and Q rests on C2/C1 = 2.

```
            IREF  PD  TRIM[3:0]  TEST
              |    |      |        |
          +---v----v------v--+   +-v---------+
          |     kb_bias      |-->| kb_inject |--> Itest 0.25 uA out of IN
          +--+----+----+---+-+   +-----------+
        IBF1 | IBF2|  IBR|   | IBC, HOLD, PDX
             v     v     |   v
  sensor --> IN ------> [kb_cf] ---> N1 (C1 = 2.25 pF)
                             ^        |
                             |   [kb_ota OTA1] ---> N2 (C2 = 4.5 pF)
              damping  ------+--(-)---+               |
              and loop -------(-)---- [kb_ota OTA2] <--+
                                            |(+)
                                            v
                                  OUT <--> [kb_otr] (1/gm = 50 kohm to VSG)
```

## Blocks

| cell | file | function |
|---|---|---|
| kb_bias | `spice/kb_bias.spice` | NMOS reference mirror for IREF, trimmed copies IBF1 and IBF2 (0.6 to 1.46 of nominal in 16 codes), fixed copies IBR, IBC and IBT, pin buffers, PD and the HOLD wake timer |
| kb_ota | `spice/kb_ota.spice` | PMOS pair with split tails and rppd degeneration, low-voltage cascode NMOS mirrors, two outputs of 27 uS each, HOLD clamp of the sensed input to VSG |
| kb_cf | `spice/kb_cf.spice` | PMOS flipped-voltage-follower current follower, gate from a VDD-referenced replica, output copy with a matched return sink, output steered to a dump diode while HOLD is high |
| kb_otr | `spice/kb_otr.spice` | heavily degenerated transconductor wired as a 50 kohm resistor from OUT to VSG, on the fixed current IBR |
| kb_inject | `spice/kb_inject.spice` | steers the 0.25 uA test sink between IN and VDD |
| kb_core | `spice/kb_core.spice` | both OTAs, the follower, C1 and C2 as nine 0.75 pF units |
| kaybiq | `spice/kaybiq.spice` | the core with the bias, transconductor and injector |

## Ports

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| IN | input | photodiode cathode, 0.2 to 0.3 V below VDD; held at VSS in power-down |
| OUT | output | VSG + 50 kohm x Iin, for a gate load of at most 0.1 pF |
| VSG | input | signal ground, 0.35 V from a 2 kohm source |
| IREF | input | 5 uA at 27 C, proportional to absolute temperature |
| PD | input | CMOS, high = power-down |
| TEST | input | CMOS, high = Itest into IN |
| TRIM3..TRIM0 | input | CMOS, binary f0 trim |

## Results

This section is the datasheet. Every figure below is from the schematic (no layout is drawn yet) with junction areas and estimated wire loads, from the full `signoff run signoff/kaybiq.toml` that `make test` runs on this commit. Noise figures are .noise estimates. Trimmed benches choose their code at 27 C and 1.2 V (tt code 6, slow 13, fast 2). The corners are tt (1.2 V, 27 C), slow (ss, wcs passives, 1.14 V, -20 C) and fast (ff, bcs passives, 1.32 V, 85 C).

| row | bench | limit | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| f0 after trim | ac | 0.85 to 1.15 MHz | 0.999 | 1.016 | 0.980 | met |
| DC transimpedance | dc | 40 to 60 kohm | 47.8 | 52.2 | 44.1 | met |
| transimpedance, 10 mismatch samples | dc | 40 to 60 kohm | 46.9 to 49.0 | | | met |
| input noise, 1 kHz to 1 MHz (estimate) | noise | 3 nA | 5.80 | 5.65 | 6.08 | missed |
| input noise at ss, 1.14 V, 85 C (estimate) | noise | 3 nA | | 6.61 | | missed |
| active supply current | idd | 150 uA | 87.3 | | | met |
| power-down current | idd | 200 nA | 25.2 | 19.8 | 100.9 | met |
| wake to 1% | wake | 6 us | 1.79 | 2.11 | 1.80 | met |
| tester f0 estimate | tester | 8% | 0.02 | 4.99 | 2.46 | met |
| tester, 10 mismatch samples | tester | 8% | 2.65 worst | | | met |
| follower phase margin | cfloop | 45 deg | 60.1 | 61.7 | 59.8 | met |
| bias start-up | startup | 6 us | 0.46 | 0.51 | 0.43 | met |
| LED sample, job at typical | pulse | 20% | 4.98 | | | met |
| LED sample, job | pulse | 20% | 4.98 | 4.35 | 12.06 | met |
| THD (stretch) | thd | -40 dB | -51.0 | -47.8 | -56.6 | met |
| offset at 3 sigma, 30 samples (stretch) | offset | 15 mV | 36.5 | | | missed |
| model f0 | model | 3% | | | | not built |
| core area (stretch) | layout | | | | | not built |

Other figures printed by the same run:

| figure | bench | tt | slow | fast |
|---|---|---|---|---|
| IN at 0.5 uA (V) | ac, cfloop | 0.960 | 0.939 | 1.035 |
| follower phase at 1 MHz (deg) | cfloop | -12.7 | -12.3 | -14.3 |
| follower loop unity gain (MHz) | cfloop | 3.98 | 4.38 | 3.86 |
| zero-input output offset (mV) | dc | 10.2 | 28.8 | -0.1 |
| noise share, follower (nA) | noise | 3.50 | 3.25 | 3.78 |
| noise share, OTA1 (nA) | noise | 2.74 | 2.85 | 2.75 |
| noise share, OTA2 (nA) | noise | 2.65 | 2.75 | 2.62 |
| noise share, transconductor (nA) | noise | 2.45 | 2.25 | 2.65 |
| noise share, bias (nA) | noise | 1.08 | 0.98 | 1.14 |

The node window (signal-ground range over which the gains at 1 kHz and 1 MHz stay within 2% of their value at 0.35 V) is printed by the `window` bench:

| corner | temperature | bottom (V) | top (V) |
|---|---|---|---|
| tt | -20 C | 0.293 | 0.435 |
| tt | 85 C | 0.326 | 0.454 |
| slow | -20 C | 0.272 | 0.396 |
| slow | 85 C | 0.338 | 0.362 |
| fast | -20 C | 0.295 | 0.424 |
| fast | 85 C | 0.322 | 0.546 |

The window at ss, 1.14 V and 85 C is only 24 mV wide, against the 96 mV that the filter nodes swing at full scale. Rows that are not met, and parts not built yet (the model, the layout and its area, the supply-step sensitivity), are listed in `signoff/pending`, which CI prints.

![AC response at tt](doc/plots/ac_tt.png)

![Two wake cycles at tt](doc/plots/pulse_tt.png)

The plots are made by `make plots` from the tt folders of the last sign-off run.

## Use

The project needs these tools on the machine: ngspice with the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, Python 3 with venv, and `signoff`, the sign-off command that judges every row against `signoff/kaybiq.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make setup    # Python packages into build/venv
make job      # the pulse bench at tt, printing the ambient and LED samples
make test     # the pytest suite, then signoff run signoff/kaybiq.toml, whole
```

`make BENCH CORNER=slow` runs one bench at one corner. `.ci/run` installs what CI needs and runs `make test`.

## Documents

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/design_notes.rst`: the failures met while the first circuit was built, with cause and fix.
