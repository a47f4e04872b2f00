# kaybiq

**Verdict:** open, with one row out of reach. On commit 0c03558, `.ci/run` on a clean clone ended `SIGNOFF OPEN kaybiq`, `SIGNOFF PASS kaybiq_crossings` and `SIGNOFF PASS kb_core`, all with `signoff run --release`, and the project's own layout rules passed. Every row of the specification holds at tt, slow and fast, and so do the project's rows for f0 and the gain at f0 at full-scale input (-20 C and 85 C), the power-down current with VSG's source current counted, and the tester's error at ff, 1.14 V, 85 C and under mismatch at slow and fast; the tester's mismatch samples spread 2.7% (one sigma over 40 draws at slow, none over 8%), so these ten draws hold with 0.95% to spare at slow, and about one set of ten in ten would not (`doc/design_notes.rst`, Tester error under mismatch). The configuration `signoff/kaybiq_crossings.toml` holds the tester's error at the crossings of the passives against the transistors, ss with bcs at 1.14 V (27 C and -20 C) and ff with wcs at 1.32 V, 27 C (3.77 to 5.45% against 8%), and the follower's margin there from -20 C to 85 C. One row of the project's own stays printed as unmet after three recorded attempts (`runs/attempts/`), which `--release` accepts: power-up with PD held low (`powerup`, 12.7 to 21.0 us against 6 us, so PD must stay high until VDD is in range). `signoff/pending` lists it, the missed 2.8 nA stretch row on noise (2.83 nA), and the band-pass and notch outputs, which are not built yet.

kaybiq is the photodiode front end of a pulsed-LED optical heart-rate channel, built on IHP SG13G2 sg13_lv devices. It turns the photodiode current into a voltage through a second-order low-pass response of 1 MHz and Q = 0.707 with a DC transimpedance of 50 kohm, and it is ready within a few microseconds after power-down is released, so the channel can sleep between LED pulses. It runs from 1.14 V to 1.32 V between -20 C and 85 C.

The filter is an OTA and current-follower biquad in trans-impedance mode ("A multiple-mode universal biquadratic circuit employing OTAs and CF", Section III) with two grounded cap_cmim capacitors. The follower copies the sensor current into N1 with a gain K = 2.5, and C2, both OTAs' gm and the output transconductor's gm are scaled by K, so the noise of everything after the follower refers to the input divided by K while the node swings stay small. Each OTA output takes unequal shares of the pair's two sides, 1.5 of side B against 0.6 of side A, and XMA is twice XMB, so the output is zero near equal gates, a change of the tail current, which scales both sides alike, leaves it at zero, and OTA2, which carries K times the input at DC, swings across the middle of its pair's range from dark to full scale. The transconductor's output is centred the same way on its own input range. C2/C1 = 4 is predistorted for the 25 to 30 degrees of phase that the follower and the mirrors add at 1 MHz, so the gain at the -90 degree point stays near 0.707 of DC.

```
            IREF  PD  TRIM[3:0]  TEST
              |    |      |        |
          +---v----v------v--+   +-v---------+
          |     kb_bias      |-->| kb_inject |--> Itest IBF2/8 out of IN
          +--+----+----+---+-+   +-----------+
        IBF1 | IBF2|  IBR|   | IBC, HOLD, PDX
             v     v     |   v
  sensor --> IN ------> [kb_cf, K = 2.5] ---> N1 (C1 = 2.72 pF)
                             ^                 |
                             |     [kb_ota OTA1] ---> N2 (C2 = 10.9 pF)
              damping  ------+--(-)---+                  |
              and loop --------(-)---- [kb_ota OTA2] <---+
                                            |(+)
                                            v
                                  OUT <--> [kb_otr] (gm = K / 50 kohm to VSG)
```

## Blocks

| cell | file | function |
|---|---|---|
| kb_bias | `spice/kb_bias.spice` | NMOS reference mirror for IREF behind a series cut that opens in power-down, trimmed copies IBF1 and IBF2 (0.6 to 1.46 of nominal in 16 codes), fixed copies IBR and IBC, a test copy IBT that follows the trim at about an eighth of IBF2, pin buffers, PD and the HOLD wake timer, whose HOLD is high from PD's fall until the timer ends and low in power-down |
| kb_ota | `spice/kb_ota.spice` | PMOS pair of 2:1 in wells of its own with split tails and rppd degeneration, NMOS mirrors with cascoded copies, two centred outputs (1.5 of side B against 0.6 of side A, zero with the pair near equal gates) through PMOS turnarounds with rppd-degenerated sources, HOLD clamp of the sensed input to VSG |
| kb_cf | `spice/kb_cf.spice` | PMOS flipped-voltage-follower current follower of gain 2.5, gate from a VDD-referenced replica filtered by 2.7 Mohm and 3 pF (bypassed while HOLD is high), loop compensated by 47 kohm and 1.2 pF, cascoded rppd-degenerated sink and return units, output steered to a dump diode while HOLD is high |
| kb_otr | `spice/kb_otr.spice` | the kb_ota structure with a pair of 1:2 and one centred output (0.43 of side B against 0.57 of side A, zero with OUT near VSG), wired as a 20 kohm resistor (50 kohm / K) from OUT to VSG, on the fixed current IBR; its side-B gate is a sense pin, OUTS, that the top level ties to OUT, so the bench `otrloop` can open its loop |
| kb_inject | `spice/kb_inject.spice` | steers the test sink IBT (about 0.25 uA at code 8) between IN and VDD |
| kb_core | `spice/kb_core.spice`, `layout/kb_core.tcl` | both OTAs (OTA1 with its pins exchanged, so N1 rests above VSG), the follower, C1 (4 units) and C2 (16 units) of 0.76 pF; drawn with cross-quad input pairs, mirror rows about their diodes' centroids, a P+ ring around each block and an N+ ring around each PMOS well, and a shielded 5 x 4 capacitor array in a narrow dummy ring |
| kaybiq | `spice/kaybiq.spice` | the core with the bias, transconductor and injector |

## Ports

| port | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.32 V |
| IN | input | photodiode cathode, 0.24 to 0.35 V below VDD; held at VSS in power-down |
| OUT | output | VSG + 50 kohm x Iin, for a gate load of at most 0.1 pF; not driven in power-down |
| VSG | input | signal ground, 0.455 V from a source of at most 2 kohm, in power-down too; drives gates and the HOLD clamps only |
| IREF | input | 5 uA at 27 C, proportional to absolute temperature, cut inside kb_bias in power-down |
| PD | input | CMOS, high = power-down; held high at power-up until VDD is in range |
| TEST | input | CMOS, high = Itest into IN |
| TRIM3..TRIM0 | input | CMOS, binary f0 trim |

The design has no clocked logic. PD, TEST and TRIM are static levels buffered by gates in kb_bias, so the specification's rows for logic (self-checking bench, reset test, OpenROAD flow) do not apply.

## Results

The table is generated by `make results` from the `spec/values.csv` and `spec/table.md` of the sign-off runs that `.ci/run` made on commit 0c03558 on a clean clone (kaybiq, kaybiq_crossings and kb_core). Each row holds at tt (1.2 V, 27 C), slow (ss, wcs passives, 1.14 V, -20 C) and fast (ff, bcs passives, 1.32 V, 85 C) unless its label says otherwise; trimmed benches choose the code whose AC f0 at 0.5 uA DC input, 27 C and 1.2 V lies nearest 1 MHz (tt code 8, slow 13, fast 4). In every row marked "core extracted" the core (both OTAs, the follower, C1 and C2) is the netlist extracted from the drawn layout, and the bias, transconductor and injector are schematics with junction areas and estimated wire loads. The rows of the bench `model` compare the model with the transistors (`model_f0`) or judge the model itself (`model_gain_f0`), with the core extracted in the transistor runs and the block runs. signoff's own status reads "on the schematic" for all of them, because it labels a run by its least extracted block, and kb_bias, kb_otr and kb_inject are not drawn; drawing them would make it read "extracted". The follower's loop margin is measured on the follower's schematic alone, because its bench breaks the loop between IN and the sense pin, which the drawn core ties together. The transconductor's loop margins (`otrloop`) are measured in the whole circuit with the core extracted, the loop opened at kb_otr's sense pin in a copy of the top level. Noise figures are .noise estimates taken at 0.5 uA DC, and every figure is rms where it is a noise; at 1.25 uA DC the estimate reads 2.56 to 2.96 nA over tt, slow and fast at -20 C and 85 C, the largest at ff, 1.32 V, 85 C, so every corner run stays under 3 nA (`signoff sim signoff/kaybiq.toml noise --corner tt,slow,fast --samples 0 --at input_dc=1.25e-6 --at temp=-20,85`, core extracted, on the sources of 7e2a317). `doc/datasheet.md` gives the same run's least, typical and greatest figures.

<!-- results: begin -->
<!-- generated by scripts/results.py from build/signoff/NAME/spec of the run named above; do not edit -->

Configuration `signoff/kaybiq.toml`:

| row | figure | limit | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|---|
| f0 | ac.f0_mhz | 0.85 to 1.15 MHz | 1 | 1.02 | 0.97 | core extracted | met on the schematic |
| transimpedance | dc.rt_kohm | 40 to 60 kohm | 50.4 | 53.1 | 48.1 | core extracted | met on the schematic |
| noise | noise.in_rms_na | at most 3 nA | 2.6 | 2.42 | 2.82 | core extracted | met on the schematic |
| supply_current | idd.active_ua | at most 150 uA | 117 |  |  | core extracted | met on the schematic |
| powerdown_current | idd.pd_na | at most 200 nA | 3.16 | 0.849 | 136 | core extracted | met on the schematic |
| wake | wake.settle_us | at most 6 us | 2.6 | 3.21 | 2.11 | core extracted | met on the schematic |
| tester_f0 | tester.f0_error_pct | at most 8 % | 0.96 | 2.43 | 0.401 | core extracted | met on the schematic |
| tester_f0_mismatch (10 samples) | tester.f0_error_pct | at most 8 % | 0.0727 to 5.59 |  |  | core extracted | met on the schematic |
| transimpedance_mismatch (10 samples) | dc.rt_kohm | 40 to 60 kohm | 48.1 to 52.5 |  |  | core extracted | met on the schematic |
| model_f0 | model.f0_error_pct | at most 3 % | 0.289 | 1.34 | 0.334 | model against transistors (core extracted) | met on the schematic |
| follower_margin | cfloop.pm_deg | at least 45 deg | 54.8 | 56.2 | 54.5 | schematic | met on the schematic |
| bias_startup | startup.bias_us | at most 6 us | 0.661 | 0.936 | 0.475 | core extracted | met on the schematic |
| job_typical | pulse.error_pct | at most 20 % | 1.02 |  |  | core extracted | met on the schematic |
| job | pulse.error_pct | at most 20 % | 1.02 | 6.32 | 3.82 | core extracted | met on the schematic |
| thd | thd.thd_db | at most -40 dB | -59.4 | -52.4 | -62.5 | core extracted | met on the schematic (stretch) |
| offset (30 samples) | offset.vos_mv | -15 to 15 mV | -13 to 13.7 |  |  | core extracted | met on the schematic (stretch) |
| core_area | kb_core.area_um2 | printed um2 | 7.36e+04 |  |  | configured | measured (stretch) |
| noise_slow_hot (temp 85) | noise.in_rms_na | at most 3 nA |  | 2.83 |  | core extracted | met on the schematic |
| noise_margin (temp 85) | noise.in_rms_na | at most 2.8 nA |  | 2.83 |  | core extracted | missed on the schematic (stretch) |
| tester_f0_mismatch_corners (10 samples) | tester.f0_error_pct | at most 8 % |  | 0.237 to 7.05 | 0.767 to 3.77 | core extracted | met on the schematic |
| tester_f0_low_supply (vdd 1.14) | tester.f0_error_pct | at most 8 % |  |  | 0.114 | core extracted | met on the schematic |
| powerup | powerup.settle_us | at most 6 us | 21 | 12.7 | 17 | core extracted | missed on the schematic |
| window_low (temp [-20, 85]) | window.margin_low_mv | at least 15 mV | 78.1 to 113 | 63.2 to 104 | 88.3 to 121 | core extracted | met on the schematic |
| window_high (temp [-20, 85]) | window.margin_high_mv | at least 15 mV | 201 to 230 | 62.7 to 80.6 | 350 to 394 | core extracted | met on the schematic |
| gain_f0 | ac.gain_f0 | 0.64 to 0.78 | 0.743 | 0.746 | 0.739 | core extracted | met on the schematic |
| f0_full_scale (temp [-20, 85], input_dc 1.25e-06) | ac.f0_mhz | 0.85 to 1.15 MHz | 1.02 to 1.03 | 1.02 to 1.05 | 0.965 to 0.995 | core extracted | met on the schematic |
| gain_f0_full_scale (temp [-20, 85], input_dc 1.25e-06) | ac.gain_f0 | 0.64 to 0.78 | 0.733 to 0.751 | 0.75 to 0.753 | 0.684 to 0.735 | core extracted | met on the schematic |
| gain_f0_mismatch (10 samples) | ac.gain_f0 | 0.64 to 0.78 | 0.719 to 0.758 |  |  | core extracted | met on the schematic |
| model_gain_f0 | model.gain_f0 | 0.64 to 0.78 | 0.739 | 0.741 | 0.734 | model (parameters from block runs, core extracted) | met on the schematic |
| model_code | model.code_error_pct | at most 3 % | 1.15 |  |  | model against transistors (core extracted) | met on the schematic |
| saturation (temp [-20, 85]) | op.margin_mv | at least 0 mV | 16.9 to 32.2 | 6.78 to 17.4 | 3.04 to 7.76 | core extracted | met on the schematic |
| powerdown_reference_on (iref_on 1) | idd.pd_na | at most 200 nA |  |  | 149 | core extracted | met on the schematic |
| supply_step | supply.out_peak_mv | printed mV | 5.11 | 5.38 | 4.85 | core extracted | measured on the schematic (stretch) |
| transconductor_margin (cload ['0', '0.1p']) | otrloop.pm_deg | printed deg | 28.5 to 37.4 | 31 to 39.9 | 25.3 to 34.2 | core extracted | measured on the schematic (stretch) |
| transconductor_gain_margin (cload ['0', '0.1p']) | otrloop.gm_db | printed dB | 7.44 to 9.76 | 8.2 to 10.6 | 6.47 to 8.7 | core extracted | measured on the schematic (stretch) |

Configuration `signoff/kaybiq_crossings.toml`:

| row | figure | limit | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|---|
| tester_crossings | tester.f0_error_pct | at most 8 % | 3.77 to 5.45 |  |  | core extracted | met on the schematic |
| follower_margin_crossings (temp [-20, 27, 85]) | cfloop.pm_deg | at least 45 deg | 49.9 to 61.3 |  |  | schematic | met on the schematic |

Configuration `signoff/kb_core.toml`:

| row | figure | limit | tt | slow | fast | view | status |
|---|---|---|---|---|---|---|---|
| f0 | ac.f0_mhz | 0.85 to 1.15 MHz | 1 | 1.02 | 0.97 | core extracted | met |

<!-- results: end -->

Other figures from the same run, core extracted unless marked:

| figure | bench | tt | slow | fast |
|---|---|---|---|---|
| noise at ss, 1.14 V, 85 C, .noise estimate (nA) | noise | | 2.83 | |
| noise shares at ss, 1.14 V, 85 C: follower, OTA1, OTA2, transconductor, bias (nA) | noise | | 2.05, 1.02, 1.29, 1.10, 0.25 | |
| follower phase at 1 MHz (deg, follower schematic) | cfloop | -14.6 | -15.2 | -14.9 |
| gain at f0 over DC | ac | 0.743 | 0.746 | 0.739 |
| tester constant of the corner's own AC response | tester | 0.341 | 0.334 | 0.346 |
| power-up with PD low, settling after VDD reaches 1.14 V (us) | powerup | 21.0 | 12.7 | 17.0 |
| supply step, largest V(OUT) deviation for 10 mV in 1 us (mV) | supply | 5.11 | 5.38 | 4.85 |
| model f0 against the transistors (%) | model | 0.29 | 1.34 | 0.33 |
| power-down current from VDD and from VSG's source (nA) | idd | 2.48, 0.68 | 0.47, 0.38 | 133.2, 2.27 |

- The tester reads f0 as 0.3158 over the 10-90% rise of the test step, IBF2/8.6 (about 0.25 uA at code 8), so the step takes the same share of OTA2's bias at every code. That constant is the step constant that `kaybiq/measure.py` (`rise_constant_from_ac`) computes from the tester bench's AC response at tt with the extracted core, times the model's ratio at tt of its own step's constant to its AC constant (`doc/records/tester.md` gives 0.3407 x 0.9268 = 0.3158, within its 0.0005 tolerance), because the step from a dark input takes OTA2 towards balance and rises faster than the AC response predicts. The tester reads 0.96, 2.43 and 0.40% at tt, slow and fast, 0.11% at fast, 1.14 V, mismatch samples up to 5.59% at tt, 7.05% at slow and 3.77% at fast (2.7% one sigma over 40 draws at slow; `doc/design_notes.rst`, Tester error under mismatch), and 5.45% at most at the crossings of `signoff/kaybiq_crossings.toml` (`doc/design_notes.rst`, Tester error at the crossings of the passives).
- The supply step reaches IN through the sensor's 10 pF (10 pA per V/s), as designed, and is printed by the row `supply_step`, which gates nothing.
- THD at 0.5 uA on 0.75 uA meets the -40 dB stretch goal at every corner (-59.4 dB at tt, -52.4 dB at slow), because the transconductor's output is centred on the input range; `doc/design_notes.rst` (Transconductor linearity, Transconductor second harmonic) records the versions tried.
- The sensitivity of the gain at f0 to the sensor's capacitance, the duty-cycled study, THD against amplitude and frequency and an overload pulse come from the model and are in `doc/datasheet.md` and `doc/records/`.

![AC response at tt, slow and fast with the f0 band](doc/plots/ac.png)

![Integrated input noise at tt, slow and fast with the limit](doc/plots/noise.png)

![Wake-up at tt, slow and fast with the limit](doc/plots/wake.png)

![Two wake cycles at tt, slow and fast](doc/plots/pulse.png)

![Drawn core, 251 x 293 um (kb_core.area_um2 = 73,585)](doc/plots/kb_core_layout.png)

`make plots RUN='...'` and `make results` remake the plots and the table above from the folders of the last `make signoff` run, and stop with a message when that run is missing. Each plot names the run it comes from.

## Use

The project needs these tools on the machine: ngspice and Magic with the IHP SG13G2 PDK under `$PDK_ROOT`, OpenVAF for the Verilog-A model, GNU make, Python 3 with venv, and `signoff`, the sign-off command that judges every row against `signoff/kaybiq.limits.toml` and the drawn core against `signoff/kb_core.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

```
make setup    # Python packages into build/venv
make job      # the pulse bench at tt: prints the input currents, the expected and the measured levels
```

`make test` runs the pytest suite, draws the core (`make layout`), compiles the model (`make model`), runs `signoff run --release` on `signoff/kaybiq.toml`, `signoff/kaybiq_crossings.toml` and `signoff/kb_core.toml`, and measures the project's own layout rules (`make rules`). `make BENCH CORNER=slow` runs one bench at one corner, and `make model-bench CORNER=slow` the model bench. `.ci/run` installs what CI needs and runs `make test`. Outside CI, `make crossings` runs the block benches at the crossings of the ranges (`runs/crossings.toml`), and `make records` the model bench at each corner and the records on the model (`doc/records/`).

## Model

`model/kaybiq.va` is a continuous-time Verilog-A model of the whole IP with the IP's pins, compiled by OpenVAF into `build/model/kaybiq.osdi`. It reads as the biquad's node equations: the follower's input branch and copy, each OTA output as a tanh curve through its mirror's lag into a source half and a sink half with windows at the rails, the transconductor as a grounded tanh conductance limited to its saturation current, the node capacitances, junctions to both rails, and PD, HOLD, TEST and TRIM as smooth functions of their pins.

The bench `model` (`kaybiq/modelbench.py`) takes every parameter from block runs at the corner. The OTAs, the follower and the transconductor alone give their DC curves, offsets and output sweeps, and the bias block gives the trim's bit weights. The model rests at its own levels, and the extracted core, its loops opened at N1, N2 and OUT, is run at those levels for the transconductances, lags and node admittances at codes 7, 0 and 15. The model then runs the benches' trim search itself, with parameters taken at 27 C and 1.2 V on the corner's process, and goes back to the corner at its own code. The bench prints how far the model's f0 lies from the transistors' (row `model_f0`), the model's gain at f0 (row `model_gain_f0`) and the worst difference over the 16 codes of the trim search at tt (row `model_code`). The planted fault `ibf2_base_copy` moves that gain out of its band. The duty-cycled pulse train, the THD sweeps, f0 against code, the sensor's capacitance and an overload pulse run on the model (`make records`), each compared with the transistors.

## Documents

- `doc/design_review.rst`: the faults found in the plans, in the first circuit's runs and in the review of the signed-off design, their fixes and the runs that cover them.
- `runs/attempts/`: the three recorded attempts behind each row that stays out of reach.
- `doc/datasheet.md`: what the IP does, its pins and operating conditions, the results with their least, typical and greatest figures, curves and sensitivities.
- `doc/records/`: the records on the model, each with the command that made it and its comparison with the transistors.
- `doc/design_notes.rst`: the failures met while the circuits and the model were built, with cause and fix, the per-device noise table and the trade table.
