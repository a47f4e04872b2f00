# kaybiq

**Verdict:** VERDICT_LINE

kaybiq is the photodiode front end of a pulsed-LED optical heart-rate channel, built on IHP SG13G2 sg13_lv devices. It turns the photodiode current into a voltage through a second-order low-pass response of 1 MHz and Q = 0.707 with a DC transimpedance of 50 kohm, and it is ready within a few microseconds after power-down is released, so the channel can sleep between LED pulses. It runs from 1.14 V to 1.32 V between -20 C and 85 C.

The filter is an OTA and current-follower biquad in trans-impedance mode ("A multiple-mode universal biquadratic circuit employing OTAs and CF", Section III) with two grounded cap_cmim capacitors. The follower copies the sensor current into N1 with a gain K = 2.5, and C2, both OTAs' gm and the output transconductor's gm are scaled by K, so the noise of everything after the follower refers to the input divided by K while the node swings stay small. Each OTA output is formed as iA - iB, so the tail current's noise and mismatch cancel. C2/C1 = 3.5 is predistorted for the 25 to 30 degrees of phase that the follower and the mirrors add at 1 MHz, so the gain at the -90 degree point stays near 0.707 of DC.

```
            IREF  PD  TRIM[3:0]  TEST
              |    |      |        |
          +---v----v------v--+   +-v---------+
          |     kb_bias      |-->| kb_inject |--> Itest 0.25 uA out of IN
          +--+----+----+---+-+   +-----------+
        IBF1 | IBF2|  IBR|   | IBC, HOLD, PDX
             v     v     |   v
  sensor --> IN ------> [kb_cf, K = 2.5] ---> N1 (C1 = 3 pF)
                             ^                 |
                             |     [kb_ota OTA1] ---> N2 (C2 = 10.5 pF)
              damping  ------+--(-)---+                  |
              and loop --------(-)---- [kb_ota OTA2] <---+
                                            |(+)
                                            v
                                  OUT <--> [kb_otr] (gm = K / 50 kohm to VSG)
```

## Blocks

| cell | file | function |
|---|---|---|
| kb_bias | `spice/kb_bias.spice` | NMOS reference mirror for IREF behind a series cut that opens in power-down, trimmed copies IBF1 and IBF2 (0.6 to 1.46 of nominal in 16 codes), fixed copies IBR, IBC and IBT, pin buffers, PD and the HOLD wake timer |
| kb_ota | `spice/kb_ota.spice` | PMOS pair in wells of its own with split tails and rppd degeneration, NMOS mirrors with cascoded copies, two iA - iB outputs through PMOS turnarounds with rppd-degenerated sources, HOLD clamp of the sensed input to VSG |
| kb_cf | `spice/kb_cf.spice` | PMOS flipped-voltage-follower current follower of gain 2.5, gate from a VDD-referenced replica filtered by 2.7 Mohm and 3 pF (bypassed while HOLD is high), rppd-degenerated sink units, output steered to a dump diode while HOLD is high |
| kb_otr | `spice/kb_otr.spice` | the kb_ota structure with one iA - iB output, wired as a 20 kohm resistor (50 kohm / K) from OUT to VSG, on the fixed current IBR |
| kb_inject | `spice/kb_inject.spice` | steers the 0.25 uA test sink between IN and VDD |
| kb_core | `spice/kb_core.spice`, `layout/kb_core.tcl` | both OTAs, the follower, C1 (4 units) and C2 (14 units) of 0.75 pF; drawn |
| kaybiq | `spice/kaybiq.spice` | the core with the bias, transconductor and injector |

## Ports

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| IN | input | photodiode cathode, 0.24 to 0.35 V below VDD; held at VSS in power-down |
| OUT | output | VSG + 50 kohm x Iin, for a gate load of at most 0.1 pF |
| VSG | input | signal ground, 0.41 V from a source of at most 2 kohm; drives gates and the HOLD clamps only |
| IREF | input | 5 uA at 27 C, proportional to absolute temperature, cut inside kb_bias in power-down |
| PD | input | CMOS, high = power-down |
| TEST | input | CMOS, high = Itest into IN |
| TRIM3..TRIM0 | input | CMOS, binary f0 trim |

The design has no clocked logic. PD, TEST and TRIM are static levels buffered by gates in kb_bias, so the specification's rows for logic (self-checking bench, reset test, OpenROAD flow) do not apply.

## Results

RESULTS_INTRO

<!-- results: begin -->
<!-- results: end -->

RESULTS_NOTES

![AC response at tt, slow and fast with the f0 band](doc/plots/ac.png)

![Integrated input noise at tt, slow and fast with the limit](doc/plots/noise.png)

![Wake-up at tt, slow and fast with the limit](doc/plots/wake.png)

![Two wake cycles at tt, slow and fast](doc/plots/pulse.png)

![Drawn core](doc/plots/kb_core_layout.png)

`make plots` and `make results` remake the plots and the table above from the folders of the last `make signoff` run, and stop with a message when that run is missing.

## Use

The project needs these tools on the machine: ngspice and Magic with the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make, Python 3 with venv, and `signoff`, the sign-off command that judges every row against `signoff/kaybiq.limits.toml` and the drawn core against `signoff/kb_core.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

```
make setup    # Python packages into build/venv
make job      # the pulse bench at tt: prints the input currents, the expected and the measured levels
```

`make test` runs the pytest suite, draws the core (`make layout`), runs `signoff run` on `signoff/kaybiq.toml` and `signoff/kb_core.toml`, and measures the project's own layout rules (`make rules`). `make BENCH CORNER=slow` runs one bench at one corner. `.ci/run` installs what CI needs and runs `make test`. `make crossings` runs the block benches at the crossings of the ranges (`runs/crossings.toml`), outside CI.

## Documents

- `doc/design_review.rst`: the faults found in the plans and in the first circuit's runs, their fixes and the runs that cover them.
- `doc/design_notes.rst`: the failures met while the circuits were built, with cause and fix, the per-device noise table and the trade table.
