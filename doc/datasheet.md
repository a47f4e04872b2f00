# kaybiq datasheet

kaybiq is the photodiode front end of a pulsed-LED optical heart-rate channel on IHP SG13G2 sg13_lv devices. It takes the photodiode current at IN and gives V(OUT) - V(VSG) = 50 kohm x I through a second-order low-pass response of 1 MHz and Q = 0.707. It settles within a few microseconds after power-down is released, so the channel can sleep between LED pulses.

The filter is an OTA and current-follower biquad in trans-impedance mode ("A multiple-mode universal biquadratic circuit employing OTAs and CF", Section III). A flipped-voltage-follower current follower holds IN about 0.3 V under VDD and copies the sensor current into N1 with a gain K = 2.5. Two source-degenerated OTAs and the grounded capacitors C1 and C2 form the biquad, and a third transconductor, wired as a 20 kohm resistor to VSG, sets the transimpedance K / gmR = 50 kohm. Each of their outputs takes unequal shares of its pair's two sides, so that it is zero at rest while OTA2, which carries K times the input at DC, and the transconductor swing across the middle of their pairs' curves from dark to full scale. C2/C1 = 4 is predistorted for the phase that the follower and the mirrors add at 1 MHz, so the gain at the -90 degree point stays near 0.707 of DC. A 4-bit code trims f0 by scaling both OTAs' bias.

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

## Pins

In the order of the top subcircuit `kaybiq` (`spice/kaybiq.spice`) and of the model `kaybiq` (`model/kaybiq.va`):

| pin | direction | level |
|---|---|---|
| IN | input | photodiode cathode, the sensor returning to VSS; 0.24 to 0.35 V below VDD when active, held at VSS in power-down |
| OUT | output | VSG + 50 kohm x I(IN), about 20 kohm source impedance (the transconductor's 50 kohm / K), for a gate load of at most 0.1 pF; not driven in power-down |
| VSG | input | signal ground, 0.455 V at every corner from a source of at most 2 kohm, in power-down too; drives gates and the HOLD clamps only |
| IREF | input | reference current sunk by the IP, 5 uA at 27 C, proportional to absolute temperature |
| PD | input | CMOS, high = power-down |
| TEST | input | CMOS, high = test current drawn out of IN, about an eighth of OTA2's bias (about 0.25 uA at code 8) |
| TRIM3 | input | CMOS, f0 trim, most significant bit |
| TRIM2 | input | CMOS, f0 trim |
| TRIM1 | input | CMOS, f0 trim |
| TRIM0 | input | CMOS, f0 trim, least significant bit |
| VDD | supply | 1.14 to 1.32 V |
| VSS | supply | ground |

OUT's source impedance, the transconductor's 50 kohm / K in parallel with OTA2's output, is 18.6 to 21.8 kohm at 1 kHz over tt, slow and fast, dark and at 1.25 uA (bench otrloop with its loop closed, sign-off run, core extracted).

The design has no clocked logic. PD, TEST and TRIM are static CMOS levels buffered by gates inside kb_bias.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.14 to 1.32 V |
| temperature | -20 to 85 C |
| sensor | current source with 10 pF and 100 Mohm to VSS (5 to 20 pF characterised on the model) |
| input current | 0 to 1.25 uA full scale, unipolar, out of IN |
| load at OUT | one gate, at most 0.1 pF |
| trim | one code a part: the code whose AC f0 at 0.5 uA DC input, 27 C and 1.2 V lies nearest 1 MHz, held over supply and temperature. With the sensor dark the f0 lies about 6% lower, so a code chosen dark lies two to three codes higher (tt 10, slow 15, fast 6, whole circuit, core extracted), and at slow it reaches the end of the range |
| power-up | PD held high until VDD is within 1.14 to 1.32 V |

### Power-up

PD must be held high while the supply comes up and released only once VDD is within its range. The wake timer starts when the bias does, so with PD low during a supply ramp HOLD falls near 0.56 V of VDD, and the follower's gate filter then lags its replica for the rest of the ramp. On a ramp from 0 in 20 us with PD low and 0.5 uA in, OUT needs 11.8 to 21.1 us after VDD reaches 1.14 V to settle within 1% (row powerup, out of reach, listed in `signoff/pending`). After a release of PD at a steady supply, OUT settles within the wake row's 6 us.

### What the IP needs from VSG and IREF

- VSG must sit at 0.455 V at every corner, from a source of at most 2 kohm. The filter nodes rest within about 25 mV of VSG, N1 above it and N2 below, and each spans at most about 120 mV from rest through a full-scale step, and with VSG there the window bench finds at least 76 mV to each edge of the window at every corner, -20 C and 85 C (sign-off run, rows window_low and window_high). VSG feeds only gates and the HOLD clamps, so its source carries no signal current. The clamps are open in power-down, where the IP draws at most 2.3 nA from VSG's source (fast, sign-off run, row powerdown_current counts it) and N1, N2 and OUT, no longer driven, drift towards VSS: after 39.5 us of power-down OUT lay 363, 216 and 432 mV under VSG at tt, slow and fast. From PD's fall the clamps tie the three nodes to VSG for the hold time, so VSG's source recharges them, about 14 pF, within 0.3 us of the release, and the wake time is unchanged (a scratch copy of the wake bench with 39.5 us of power-down read 2.46, 3.11 and 1.98 us, core extracted).
- IREF must be 5 uA at 27 C and proportional to absolute temperature, drawn from VDD, because the input pairs work near weak inversion and a PTAT bias keeps their gm, and so f0, flat over temperature. The pin sits at 0.557 V at tt and at 0.667 V at slow (ss, 1.14 V, -20 C), the NMOS reference diode's level, which leaves only 0.47 V across the source at slow: the source must keep its current with that little voltage across it (operating points with 0.5 uA input, core extracted, on the netlist of 5810c7d's thd bench at those corners). A series switch inside kb_bias opens the pin in power-down, so a reference that stays on for other blocks still meets the power-down row (row powerdown_reference_on). IREF's current counts in the supply current.

## Results

Every figure below comes from the sign-off run named here, unless it names a record. The table is generated by `scripts/results.py --datasheet` (`make results`) from that run's `spec/values.csv`: least and greatest over the three corners tt (1.2 V, 27 C), slow (ss, wcs passives, 1.14 V, -20 C) and fast (ff, bcs passives, 1.32 V, 85 C), over the temperatures a row names and over its mismatch samples, and the typical figure at tt. The view says how the figure was made. "extracted (core)" means the core (both OTAs, the follower, C1 and C2) is the netlist extracted from the drawn layout, with the bias, transconductor and injector as schematics with junction areas and estimated wire loads. "model" figures come from the Verilog-A model with its parameters from block runs at the same corner. signoff's own tables call every figure of this configuration "schematic", because it labels a run by its least extracted block, and kb_bias, kb_otr and kb_inject are not drawn.

Run: `.ci/run` (`make test`, sign-off with the release bars) on a clean clone of commit 0c03558, folders `build/signoff/kaybiq/spec`, `build/signoff/kaybiq_crossings/spec` and `build/signoff/kb_core/spec`. kb_core and kaybiq_crossings ended SIGNOFF PASS. kaybiq ended SIGNOFF OPEN, because one row of the project's own, power-up with PD low, stays unmet after three recorded attempts (`runs/attempts/`). Every row of the specification holds at tt, slow and fast, and the tester's error holds at the crossings of the passives against the transistors.

<!-- results: begin -->
<!-- generated by scripts/results.py from build/signoff/NAME/spec of the run named above; do not edit -->

Configuration `signoff/kaybiq.toml`:

| row | limit | least | typical | greatest | view |
|---|---|---|---|---|---|
| f0 | 0.85 to 1.15 MHz | 0.97 | 1 | 1.02 | extracted (core) |
| transimpedance | 40 to 60 kohm | 48.1 | 50.4 | 53.1 | extracted (core) |
| noise, .noise estimate at 0.5 uA DC | at most 3 nA | 2.42 | 2.6 | 2.82 | extracted (core) |
| supply current | at most 150 uA | 117 | 117 | 117 | extracted (core) |
| powerdown current | at most 200 nA | 0.849 | 3.16 | 136 | extracted (core) |
| wake | at most 6 us | 2.11 | 2.6 | 3.21 | extracted (core) |
| tester f0 | at most 8 % | 0.401 | 0.96 | 2.43 | extracted (core) |
| tester f0 mismatch, 10 mismatch samples | at most 8 % | 0.0727 | 0.0727 to 5.59 | 5.59 | extracted (core) |
| transimpedance mismatch, 10 mismatch samples | 40 to 60 kohm | 48.1 | 48.1 to 52.5 | 52.5 | extracted (core) |
| model f0 | at most 3 % | 0.289 | 0.289 | 1.34 | model against transistors (core extracted) |
| follower margin | at least 45 deg | 54.5 | 54.8 | 56.2 | schematic (follower alone) |
| bias startup | at most 6 us | 0.475 | 0.661 | 0.936 | extracted (core) |
| job typical | at most 20 % | 1.02 | 1.02 | 1.02 | extracted (core) |
| job | at most 20 % | 1.02 | 1.02 | 6.32 | extracted (core) |
| thd (stretch) | at most -40 dB | -62.5 | -59.4 | -52.4 | extracted (core) |
| offset, 30 mismatch samples (stretch) | -15 to 15 mV | -13 | -13 to 13.7 | 13.7 | extracted (core) |
| core area (stretch) | printed um2 | 7.36e+04 | 7.36e+04 | 7.36e+04 | extracted (drawn layout) |
| noise slow hot, temp 85, .noise estimate at 0.5 uA DC | at most 3 nA | 2.83 |  | 2.83 | extracted (core) |
| noise margin, temp 85, .noise estimate at 0.5 uA DC (stretch) | at most 2.8 nA | 2.83 |  | 2.83 | extracted (core) |
| tester f0 mismatch corners, 10 mismatch samples | at most 8 % | 0.237 |  | 7.05 | extracted (core) |
| tester f0 low supply, vdd 1.14 | at most 8 % | 0.114 |  | 0.114 | extracted (core) |
| powerup | at most 6 us | 12.7 | 21 | 21 | extracted (core) |
| window low, temp [-20, 85] | at least 15 mV | 63.2 | 78.1 to 113 | 121 | extracted (core) |
| window high, temp [-20, 85] | at least 15 mV | 62.7 | 201 to 230 | 394 | extracted (core) |
| gain f0 | 0.64 to 0.78 | 0.739 | 0.743 | 0.746 | extracted (core) |
| f0 full scale, temp [-20, 85], input_dc 1.25e-06 | 0.85 to 1.15 MHz | 0.965 | 1.02 to 1.03 | 1.05 | extracted (core) |
| gain f0 full scale, temp [-20, 85], input_dc 1.25e-06 | 0.64 to 0.78 | 0.684 | 0.733 to 0.751 | 0.753 | extracted (core) |
| gain f0 mismatch, 10 mismatch samples | 0.64 to 0.78 | 0.719 | 0.719 to 0.758 | 0.758 | extracted (core) |
| model gain f0 | 0.64 to 0.78 | 0.734 | 0.739 | 0.741 | model (parameters from block runs, core extracted) |
| model code | at most 3 % | 1.15 | 1.15 | 1.15 | model against transistors (core extracted) |
| saturation, temp [-20, 85] | at least 0 mV | 3.04 | 16.9 to 32.2 | 32.2 | extracted (core) |
| powerdown reference on, iref_on 1 | at most 200 nA | 149 |  | 149 | extracted (core) |
| supply step (stretch) | printed mV | 4.85 | 5.11 | 5.38 | extracted (core) |
| transconductor margin, cload ['0', '0.1p'] (stretch) | printed deg | 25.3 | 28.5 to 37.4 | 39.9 | extracted (core) |
| transconductor gain margin, cload ['0', '0.1p'] (stretch) | printed dB | 6.47 | 7.44 to 9.76 | 10.6 | extracted (core) |

Configuration `signoff/kaybiq_crossings.toml`:

| row | limit | least | typical | greatest | view |
|---|---|---|---|---|---|
| tester crossings | at most 8 % | 3.77 | 3.77 to 5.45 | 5.45 | extracted (core) |
| follower margin crossings, temp [-20, 27, 85] | at least 45 deg | 49.9 | 49.9 to 61.3 | 61.3 | schematic (follower alone) |

Configuration `signoff/kb_core.toml`:

| row | limit | least | typical | greatest | view |
|---|---|---|---|---|---|
| f0 | 0.85 to 1.15 MHz | 0.97 | 1 | 1.02 | extracted (core) |

<!-- results: end -->

Loop stability (sign-off run): the follower's loop, opened between IN and its sense pin on the follower's schematic, has the phase margin of row follower_margin. The transconductor's own loop, OUT on its input pair, opened at its sense pin OUTS in the whole circuit after trim (bench otrloop, core extracted), has 25.3 to 39.8 degrees of phase margin and 6.5 to 10.6 dB of gain margin over tt, slow and fast with 0 and 0.1 pF at OUT, the least at fast with no load and dark (rows transconductor_margin and transconductor_gain_margin, printed; the specification sets no figure). At full scale the margins are larger. Its loop gain crosses unity between 14 and 22 MHz, and the impedance at OUT peaks there at up to 3.7 times its low-frequency value (fast, no load).

The core occupies 251 um x 293 um (row core_area). On the model at tt, a duty-cycled channel that wakes for 10 us in each 40 us draws 1.17 to 1.21 nC a cycle, and its LED samples of 0.25 uA read within 1.7% of 50 kohm x 0.25 uA over ambient light from 0 to 1 uA (+1.1% in the dark, +1.7% at 1 uA, where the LED takes the input to full scale); the output settles 3.17 to 3.27 us before the 6 us wake limit (record duty, model).

## Curves

AC response at the three corners after trim, with the f0 band (sign-off run, core extracted):

![AC response](plots/ac.png)

f0 against trim code at 27 C and 1.2 V on each corner's process, model and transistors (record f0code; the table in `records/f0code.md`):

![f0 against trim code](plots/f0code.png)

Input-referred noise density and its integral from 1 kHz at 0.5 uA DC (sign-off run, core extracted, .noise estimate). At 1.25 uA DC the estimate reads 2.56 to 2.96 nA over tt, slow and fast at -20 C and 85 C, the largest at ff, 1.32 V, 85 C, so every corner run stays under 3 nA (noise bench with input_dc = 1.25 uA, core extracted, on the sources of 7e2a317):

![Noise](plots/noise.png)

Wake-up from power-down with 1 uA DC input (sign-off run, core extracted):

![Wake](plots/wake.png)

Two wake cycles with LED pulses of 1.0 and 0.5 uA over 0.25 uA ambient (sign-off run, core extracted):

![Pulse](plots/pulse.png)

A duty-cycled pulse train over ambient light from 0 to 1 uA (record duty, model):

![Duty cycle](plots/duty.png)

THD against amplitude at 20 kHz on 0.75 uA DC (record thd, model):

![THD](plots/thd.png)

An overload of 5 uA for 4 us on 0.25 uA at tt, transistors and model (record overload):

![Overload](plots/overload.png)

Layout of the core (Magic, kit device generators):

![Layout](plots/kb_core_layout.png)

## Sensitivities

- **Supply step.** IN follows VDD, so a supply step reaches the input through the sensor's capacitance: 10 pA for each V/s with 10 pF. A 10 mV ramp over 1 us moves V(OUT) - V(VSG) by the figure in row supply_step (sign-off run), about 0.5 mV at OUT for each millivolt of supply moved in a microsecond, since 100 nA through 50 kohm gives 5 mV.
- **Sensor capacitance.** The sensor's capacitance and the follower's input impedance form the follower's own pole, whose phase at 1 MHz the predistortion of C2/C1 assumes for 10 pF. With the trim held at the 10 pF code, the gain at f0 moves from 0.690 at 5 pF to 0.837 at 20 pF, about 1.0% of DC gain for each picofarad, and f0 from 1.025 MHz to 0.958 MHz (record sensor, model at tt; the model is within 0.3% of the transistors' f0 and 0.004 of their gain at 10 pF). The gain at f0 leaves the 0.64 to 0.78 band of the 10 pF design above about 14 pF, so a sensor of other capacitance needs C2/C1 predistorted for it.

## Tester constant

The production tester asserts TEST, which draws a step of IBF2/8.6 out of IN (about 0.25 uA at code 8, the same share of OTA2's bias at every code), and reads f0 = k / t_r from the 10-90% rise of V(OUT). We use k = 0.3158. It is the step constant that `rise_constant_from_ac` in `kaybiq/measure.py` computes from the tester bench's AC response at tt with the extracted core, times the model's ratio at tt of its own step's constant to its AC constant (`records/tester.md`: 0.3407 x 0.9268 = 0.3158, within its 0.0005 tolerance of the constant in use): the step from a dark input takes OTA2 from its resting imbalance towards balance, where its gm is higher, so it rises faster than the AC response predicts. It was not fitted on the tester's transient. The corners' own AC constants are 0.334 at slow and 0.346 at fast, the nominal error is at most 2.43% at tt, slow and fast, mismatch samples reach 7.05% (one sigma 2.7% about the nominal error over 40 draws at slow, none over 8%), and the crossings of the passives against the transistors read 5.28% (ss, bcs, 1.14 V, 27 C), 5.45% (-20 C) and 3.77% (ff, wcs, 1.32 V, 27 C).

## Model

`model/kaybiq.va` is a continuous-time Verilog-A model compiled by OpenVAF (`make model`). Its pins are the IP's pins, and it reads as the node equations of the biquad: the follower's input branch (its resistance at low frequency, then an inductance with a resistance across it as the loop gain falls) and its copy of gain K with a pole and a zero, both OTAs' outputs as tanh curves through their mirrors' lags, the transconductor as a grounded tanh conductance with its lag, the node capacitances (the netlist's capacitors and wiring plus the devices' share), and smooth functions of PD, HOLD, TEST and TRIM. Each OTA output is a source half and a sink half, each lost at its rail through a window fitted to the block's own output sweep, each curve is limited to the saturation current its block showed, and N1, N2, OUT and IN have junctions to both rails, so an overload stays inside the supply and recovers as the transistors do.

The model bench (`python3 -m kaybiq.modelbench`, bench `model`) takes every parameter from block runs at the corner. The OTAs, the follower and the transconductor alone give their DC curves, offsets and output sweeps, the bias block alone its trim currents, start-up, HOLD time and test current, and the blocks together their supply current at zero input and with PD high. The model rests at its own levels, and the extracted core with its loops opened at N1, N2 and OUT is run at those levels for the transconductances, lags, follower and node admittances, at code 7 and at codes 0 and 15 for the trim's effect on gm and the lags. The model then runs the trim search itself, with parameters taken at 27 C and 1.2 V on the corner's process, and goes back to the corner at its own code. The bench prints the difference in f0 from the transistors (row model_f0), the model's gain at f0 (row model_gain_f0) and the largest difference over the 16 codes of the search (row model_code, held at tt).

The records in `doc/records/` run on the model and compare it with the transistors: `duty.md` (duty-cycled pulse train), `thd.md` (THD against amplitude and frequency inside the input range), `f0code.md` (f0 at every code of the trim search, model and transistors), `sensor.md` (sensor capacitance) and `overload.md` (5 uA for 4 us against one transistor transient at tt). `make records` makes them, and fails when a code at tt lies more than 3% from the transistors or when the tester's constant in use is not the one that `tester.md` derives. They were made on the sources of 7e2a317 by `scripts/records.py all` on single-bench runs of those sources (the model bench at each corner, and the pulse, thd and tester benches at tt, core extracted), which give the same figures as the sign-off run. The model reads THD 4.7 dB above the transistors at the row's point (-54.8 against -59.4 dB at tt), so its THD curves overstate the distortion.
