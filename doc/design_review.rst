Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it at the worst corner and recomputed its budgets. Each case below held for the plan, and the plan was fixed before the first circuit. A second reading of the plan added DR10 and DR11. The runs of the first circuit gave DR12 to DR22, which led to the second version of the plan, and one reviewer who had no part in that version, given only the specification and the plan, added DR23 to DR27. That reviewer worked the cases by hand and with small transfer-function scripts and simulated no circuit. A review of the signed-off low-pass design from four sides (circuit, drawn core, model and datasheet, benches against the specification) and a power-up run added DR28 to DR43. DR44 to DR48 concern the band-pass and notch outputs of the plan's third version, which are not built yet; their runs come with those outputs (``bp_notch`` in ``signoff/pending``). Runs at full-scale input gave DR49, and one reviewer who had no part in its repair, given only the specification and the changed plan, added DR50 and DR51. Runs at a crossing and of the transconductor's loop gave DR52, and the power-down current with VSG's source counted DR53. The tester's error at the crossings of the passives against the transistors gave DR54, and one reviewer who had no part in its repair, given only the specification and the changed plan, added DR55 to DR57; that reviewer worked the cases with a fitted loop model and small ngspice runs of single devices. The tester's error under mismatch in a later sign-off run gave DR58.

The last column names the bench or run that covers each case. The figures those runs gave are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A follower whose shunt gate sits at VDD minus a VSG-referenced drop cannot hold IN near 0.7 V. Its follower device falls into triode, the loop gain is lost and IN becomes a 4 kohm diode, 15 degrees at 1 MHz with the 10 pF sensor.
     - serious
     - The follower's gate comes from a replica referenced to VDD, so IN sits about 0.3 V below VDD. The wake-up recharge grows to about 12 pC.
     - ``cfloop`` at every corner; ``wake``; IN printed by ``ac`` (``in_v``) at every corner
   * - DR2
     - The bottom edge of the node window rises with temperature under a PTAT bias (0.22 V at -20 C to 0.31 V at 85 C). With signal ground at 0.28 V the filter nodes rest under the NMOS cascodes' edge at the fast corner.
     - serious
     - VSG = 0.35 V, inside the window common to all corners.
     - ``window`` at tt, slow and fast, each at -20 C and 85 C (project rows ``window_low`` and ``window_high``); ``dc`` and ``pulse`` at every corner
   * - DR3
     - The follower's standing current does not cancel when the drains of its matched pairs sit 0.5 V apart. The error lands on N1 as 67 nA to 0.5 uA, against 0.1 uA allowed on a 0.5 uA sample.
     - serious
     - The drains of each matched pair are held at equal voltages. The pulse bench subtracts an ambient sample, and the remaining DC error is judged by the offset row.
     - ``offset`` under mismatch; ``pulse`` at every corner; zero-input offset printed by ``dc`` (``vos0_mv``)
   * - DR4
     - A follower at 5 uA with the 10 pF sensor as its dominant pole and a 60 degree margin reaches about 7 MHz, so it adds 7 to 9 degrees at 1 MHz, not 1.5. Only about 150 uA would give 1.5 degrees, at a noise cost.
     - serious
     - 5 to 8 degrees is allowed. gm is sized so that the middle trim code lands on 1 MHz with that phase included, and its spread is budgeted in f0 and in the tester row. The follower's bias comes from the noise and phase trade, with a series RC at its high-impedance node.
     - ``cfloop`` (``pm_deg``, ``phase_1mhz_deg``) and ``ac`` at every corner; ``tester`` at every corner and under mismatch
   * - DR5
     - A transconductor biased from the trimmed current follows the trim, so R_T moves with the capacitor corner: 39.6 kohm at slow and up to 62.3 kohm at fast once its 3.6% compression is added.
     - serious
     - IBR is a fixed copy. The transconductor is degenerated with rppd (gm R/2 near 3), so R_T rests on the resistor and stays linear to full scale.
     - ``dc`` at every corner and under mismatch
   * - DR6
     - The noise budget does not close. Mirror and source devices at 0.11 V overdrive give 3.3 nA at 27 C and 3.6 nA at 85 C before flicker noise.
     - serious
     - The budget is rebuilt from branch currents and device counts. PMOS sources and mirrors run near 0.3 V overdrive and each output uses as few devices as it can.
     - ``noise`` at every corner, with each block's share printed (``in_share_*``)
   * - DR7
     - A 1 uA test step drives OTA2 to 80% of its range and its gm falls by 10% over the step, so the rise-time estimate reads up to 8.5% low at the fast corner.
     - serious
     - Itest = 0.25 uA, a 1:20 copy of IREF (since DR54 an eighth of IBF2, about 0.25 uA at code 8). The rise constant was first fitted on the typical tester transient, and DR15 replaced it with one from the typical AC response.
     - ``tester`` at every corner and under mismatch
   * - DR8
     - With degeneration f0 moves by about half the change in bias current, so a trim of 0.70 to 1.30 of nominal spans -18% to +13% and the slow corner runs out of codes.
     - moderate
     - The trim spans 0.6 to at least 1.45 of nominal bias in steps under 5% of f0. Every trimmed bench prints its code and flags an end code (``trim_code``, ``trim_at_end``).
     - every trimmed bench; ``ac`` at slow and fast
   * - DR9
     - With IN tied to VDD through the follower, a supply step reaches the input through the sensor's 10 pF (10 pA for each V/s, 63 nA for 10 mV at 100 kHz).
     - moderate
     - The sensitivity is measured and stated in the datasheet.
     - ``supply`` at every corner (``out_peak_mv``, printed, not gated); ``doc/datasheet.md``, Sensitivities
   * - DR10
     - OTA1 run at a lower current than OTA2 for the same gm, with less degeneration, makes gm1 follow the bias linearly while gm2 follows its square root. Trim then moves Q by up to 13%.
     - serious
     - OTA1 and OTA2 are the same ``kb_ota`` cell with equal tail currents and degeneration, fed by matched trimmed copies (IBF1, IBF2). The noise budget is set with both at the same current.
     - ``tester`` at every corner and under mismatch. A hand run of the ``ac`` netlist at tt over codes 0, 7 and 15 (schematic, outside CI) gave the gain at the -90 degree point as 0.904, 0.939 and 0.955 of its 10 kHz value, a spread of 5% that includes the follower's phase moving with f0
   * - DR11
     - Noise grows with temperature and with the trimmed bias current. The only hot corner (fast) trims to a low current, while the slow process needs a high one but runs only at -20 C, so the worst case (ss, wcs passives, 1.14 V, 85 C) is never seen.
     - serious
     - A project row holds the noise to 3 nA at the slow corner moved to 85 C, with the code found at 27 C for that process.
     - project row ``noise_slow_hot`` (6.61 nA on the schematic, open and listed in ``signoff/pending``)
   * - DR12
     - Input noise is 5.80 nA at tt and 6.61 nA at ss, wcs, 1.14 V, 85 C against 3 nA. The follower gives 3.75 nA (the gate replica through the sensor's 10 pF 2.4, the shunt and copy 2.4, the sinks 1.5), each OTA 3.2 to 3.4 (NMOS mirrors, fixed PMOS output sources and tails at low overdrive) and the transconductor 2.6. Every OTA output refers to the input about one to one.
     - serious
     - Follower current gain K = 2.5 with C2, gm and gmR scaled by K, iA - iB outputs, degenerated PMOS output sources, the follower's gate replica filtered and bypassed while HOLD is high, more device area, NMOS mirror overdrive where the window allows.
     - ``noise`` at every corner and the project row ``noise_slow_hot``, with block shares; the per-device table in ``doc/design_notes.rst``
   * - DR13
     - The window at ss, 1.14 V, 85 C is 24 mV wide (0.338 to 0.362 V) against about 96 mV of swing. The follower's return cascode is in triode and the OTA tails sit 18 mV from triode.
     - serious
     - Return sink at a lower density, pair bulk tied to source, PMOS units near 0.2 V saturation voltage with iA - iB outputs, a cascode bias that does not over-track temperature, VSG placed in the new window.
     - ``window`` rows at every corner, -20 C and 85 C, from measured node levels; ``op`` row
   * - DR14
     - About 24 degrees of phase outside the biquad at 1 MHz. After trim the gain at the -90 degree point is 0.94, 0.89 and 0.99 of DC at tt, slow and fast, and no row saw it.
     - serious
     - C2/C1 predistorted for the outside phase by shrinking C1, mirror and output poles kept high, a project row on the gain at f0 (0.64 to 0.78 of DC).
     - project rows ``gain_f0`` at every corner and ``gain_f0_mismatch`` (10 samples)
   * - DR15
     - The tester's constant (0.2327) was fitted on the tester bench's own typical run, so tt read 0.02% by construction and the constant hid DR14.
     - serious
     - The tester's constant comes from the typical AC response, never from the tester transient: f0 times the 10-90% rise of the step response computed from the tester bench's AC at tt with the extracted core, 0.3252 against the ideal 0.342. Each tester run also prints the constant of its own AC (``rise_constant_ac``).
     - ``tester`` at every corner and under mismatch; post-step tests in ``tests/test_post.py``
   * - DR16
     - The trim search ran at each bench's own input, so benches at one corner chose different codes and the rows judged different chips.
     - moderate
     - The search runs with a fixed 0.5 uA input and then restores the bench's own.
     - ``trim_code`` printed by every trimmed bench
   * - DR17
     - A search in which every measure fails leaves code -1 and passes silently.
     - moderate
     - A bench fails unless its search found a code from 0 to 15 with a measured f0.
     - ``check_trim`` tests in ``tests/test_post.py``
   * - DR18
     - Devices meant to be saturated are not (the follower's return cascode at fast, the transconductor's mirrors at slow), and the window bench's 2% gain criterion cannot see it.
     - moderate
     - An ``op`` bench prints the least saturation margin of every such device at rest and at full scale.
     - project row ``saturation`` at every corner
   * - DR19
     - Zero-input offset is 28.8 mV at slow, the offset row runs at tt only, and the window margins assumed that the nodes rest at VSG.
     - moderate
     - iA - iB outputs remove the systematic part. Window margins come from the measured resting levels and excursions, and the offset is printed at every corner.
     - ``window`` (``rest_*_mv``) and ``dc`` (``vos0_mv``) at every corner
   * - DR20
     - Power-down current relied on the bench turning IREF off. A chip reference left on drew about 6 uA at 85 C.
     - moderate
     - A series cut on IREF inside kb_bias opens in power-down.
     - project row ``powerdown_reference_on`` at fast
   * - DR21
     - The measurement tests missed the tester, idd, wake and window post steps, a sign slip in the supply current, and the worst value in both orders.
     - moderate
     - File-level cases with known answers, in both orders, and a missing or garbled file.
     - ``tests/test_post.py``
   * - DR22
     - The README did not give the verdict, left the window rows out, gave limits without direction or rms, showed tt-only plots older than the circuit, and ``make plots`` failed with a traceback.
     - moderate
     - README and plots from one named run, verdict first, every corner and the limit bands; ``make plots`` stops with a message when the run is missing.
     - reading the README after a fresh clone; ``doc/datasheet.md`` tables generated from the same run (``tests/test_results.py``)
   * - DR23
     - The follower's share could not reach its allocation, because K divides the noise of the copy and return sink only. A quarter density on both sinks raises their gm/I 1.7 times, and the follower comes to 2.6 nA.
     - serious
     - Lower density on the return sink only, the follower sink degenerated with rppd, more overdrive on the shunt and copy. Follower allocation 1.9 nA.
     - ``noise`` at ss, 1.14 V, 85 C with the follower's share (``in_share_cf_na``)
   * - DR24
     - The transconductor's allocation was under its floor. Every mirror device of an iA - iB output adds to gamma at heavy degeneration, about 11 at gm R/2 = 3 (1.5 nA, 46 uA).
     - serious
     - kb_otr runs near gm R/2 = 1 and the pair's gm spread is carried in the R_T budget.
     - ``in_share_otr_na``; ``dc`` at every corner and under mismatch
   * - DR25
     - Predistorting with C1 held at K x 2.25 pF puts C2 at 21.9 pF and needs 101 to 107 uS per OTA, 150 to 180 uA in all.
     - serious
     - C1 shrinks (about 3 pF) and C2 stays at K x 4.5 pF, so gm stays near 55 uS.
     - ``idd`` at tt; ``ac`` and ``window`` at every corner
   * - DR26
     - The K-fold copy and a larger shunt load node A, so the follower adds 17 to 21 degrees at 1 MHz instead of 14.6 and the biquad must move up.
     - moderate
     - The follower is sized with its (1 + K)-fold gate load before C2/C1 is chosen.
     - ``cfloop`` (``phase_1mhz_deg``) and ``ac`` at every corner
   * - DR27
     - OUT, not N2, sets the window's top, because it is a pair input of kb_otr and rises 62.5 mV (71 mV at the top of the R_T budget).
     - moderate
     - OUT is a window node, and VSG sits about 15 mV under the window's centre.
     - ``window`` rows, from the measured levels of N1, N2 and OUT
   * - DR28
     - The saturation row never ran at ss, 1.14 V, 85 C, where it failed at full scale (OTA2's turnaround cascode XNCTB, -12.3 mV), because XRTA and XRTB were sized for the rest current while the turnaround carries 16.3 uA at full scale.
     - serious
     - XRTA and XRTB drop 0.11 V at the full-scale current at wcs (12 um), XRP and XRM three times that length. The row runs at -20 C and 85 C at every corner.
     - ``op`` at tt, slow and fast, each at -20 C and 85 C (row ``saturation``)
   * - DR29
     - Noise was 2.92 nA at ss, 1.14 V, 85 C against 3 nA, 35% of it flicker from small NMOS mirrors in kb_otr and small NMOS copies in the OTAs.
     - serious
     - Mirrors of kb_otr at four times the area and the OTAs' PMOS turnarounds and output sources at 2.25 times, both at the same density, and a sixteenth C2 unit. Larger OTA NMOS mirrors (1.56 times) met 2.8 nA but spread the tester's error over the corners past 8% at fast once its constant followed the design, so they stayed at 2 um; noise is under 3 nA and the 2.8 nA stretch row is missed (``doc/design_notes.rst``, Flicker noise and the gain at f0).
     - ``noise`` at every corner and at ss, 1.14 V, 85 C (rows ``noise_slow_hot`` and the stretch row ``noise_margin`` at 2.8 nA); ``ac`` gain at f0 at every corner and under mismatch; ``window``
   * - DR30
     - With the core extracted, the noise bench printed one share per renumbered device (``in_share_0_na`` to ``in_share_321_na``) and no follower or OTA share, and its test used a device name that ngspice never writes.
     - serious
     - Every element of the extracted core is placed in its block from the net names of the run's ``cells.spice``. An element that cannot be placed fails the bench.
     - ``noise`` shares (``in_share_cf_na``, ``in_share_ota1_na``, ``in_share_ota2_na``, ``in_share_otr_na``, ``in_share_bias_na``); ``tests/test_post.py`` with names and nets from a real run (``tests/cases/noise_cells.spice``, ``tests/cases/noise_total.txt``)
   * - DR31
     - The wake and start-up rows passed a dead circuit, because the settling time never checked its final value. The start-up deck wired the top level by hand and had lost the transconductor's supply cut.
     - serious
     - The wake must end within 20% of 50 mV, each bias current within 5% of the deck's own operating point, and a record already at its final value at the release fails. The start-up deck instantiates ``kaybiq`` and reads the currents inside kb_bias.
     - ``wake`` and ``startup`` at every corner; dead, stuck, half-gain and garbled records in ``tests/test_post.py``
   * - DR32
     - The tester row under mismatch ran only at tt, where its constant was calibrated, while the nominal error at fast was 7.25%.
     - serious
     - A project row on the tester error under mismatch at slow and fast; the constant and its source stay as they are. Three sizes of the OTA's PMOS turnaround moved the error between slow and fast but not the 13% spread of the rise constant between them, so the row stood out of reach (``doc/design_notes.rst``, Tester error over the corners) until the repair of DR54. Its samples then spread about 3% (DR58).
     - ``tester`` with 10 mismatch samples at slow and fast (row ``tester_f0_mismatch_corners``)
   * - DR33
     - The saturation row dropped every device shorter than 0.6 um as a switch, which removed the follower units XF1 and XF2 and the copy units XMC1 to XMC5.
     - moderate
     - Switches are left out by their gate net, taken from the run's netlist. The row then read 2.6 mV at ff, 1.32 V, 85 C, set by XF1 and XF2 (``op --corner fast --at temp=85``, core extracted).
     - ``op``; ``tests/test_post.py`` with a 0.5 um device and switches at negative margin
   * - DR34
     - The model was handed the transistors' operating point (the levels of N1, N2 and OUT from the whole-circuit run set its offsets and gm slopes) and their trim code, so ``model_f0`` compared two copies of one small-signal point. Away from the chosen code the trim law was off (code 0 at tt: 0.736 MHz on the model against 0.702 MHz on the transistors). The power-down current was a default, and the active current counted the signal current twice.
     - serious
     - Every parameter comes from block runs: the OTAs, the follower and the transconductor alone, the bias block's trim currents, and the extracted core opened at the model's own levels at codes 0, 7 and 15. The model rests at its own levels, runs its own trim search at 27 C and 1.2 V and goes back to the corner. gm and the mirror lags follow the filter bias. Supply current comes from the blocks at zero input and with PD high.
     - ``model`` at every corner (rows ``model_f0`` and ``model_gain_f0``, and ``model_code`` over all 16 codes at tt); ``doc/records/f0code.md``; ``tests/test_modelbench.py``
   * - DR35
     - The model had no output window or supply bound. 5 uA for 4 us at tt drove N2 to 1.98 V above VSG, and the THD record held input currents outside 0 to 1.25 uA.
     - serious
     - Each OTA output has a source half and a sink half, whose edges are logistic windows fitted to the block's own output sweep from rail to rail. Each curve is limited to the saturation current its block showed, the follower's copy has a window of its own, and N1, N2, OUT and IN have smooth junctions to both rails. The THD record keeps sines inside 0 to 1.25 uA.
     - ``doc/records/overload.md`` (the model against one transistor transient at tt, made by ``make records``); window and limit cases in ``tests/test_fit.py``
   * - DR36
     - On a fresh clone ``make setup`` then ``make job`` stopped because the drawn core was missing; CI passed only because ``make test`` draws it first.
     - serious
     - ``job``, ``model-bench`` and every bench target depend on the drawn core and the compiled model.
     - the README's two commands on a fresh clone
   * - DR37
     - In ``kb_ota`` three of the eight input-pair fingers sat 0.65 um from their n-well edge and the rest 2.1 to 4.8 um, unevenly between the sides, and only the A wells had dummies. The TA copies' centroid sat 5.6 um left of their diode and the TB copies' 5.6 um right of theirs. The kit's models leave out the well-edge effect, so no offset figure can show it.
     - serious
     - A cross-quad of four wells, those of each side alike, each with a dummy on either side of its fingers (two of XMA, one of XMB) and every gate at least 2.31 um from its well edge. The NMOS mirror row is mirrored about the centre finger of XNMTB with the sides swapped, so the turnaround copies share the row's centroid; the PMOS row is a sequence and its reverse about a centre dummy. XNMP and XNMM, single fingers, sit beside their diodes.
     - ``signoff run signoff/kb_core.toml`` (drc, lvs); ``offset`` under mismatch at tt on the redrawn core
   * - DR38
     - The core had no guard rings (``tie_ring`` was never called). Each NMOS row had one substrate tie strip on the shared VSS, which also carried the sources and the capacitors' bottom plates on a 0.3 um Metal3 track of about 95 ohm.
     - serious
     - A P+ ring around the follower and around each OTA, each with its own strap to the VSS pin, and a separate strap for the bottom plates. An N+ ring inside each block's VDD well. VSS and VDD tracks of 2 um in the core channel and 0.8 um inside the blocks.
     - ``signoff run signoff/kb_core.toml`` (drc, lvs); ``make rules`` (LU.b)
   * - DR39
     - The capacitor feeds crossed plates of the other net in the array's three centre columns, and facing plate edges added up to 70.3 fF between N1 and N2.
     - moderate
     - C1 fills the centre column of the array and C2 the columns on either side, with a VSS shield in every gap between columns. Each feed starts at its column's end unit and crosses only the dummy ring. OTA1's outputs and OTA2's input no longer run side by side. The extracted coupling is 0.4 fF.
     - ``make layout``, which prints the N1-N2 coupling from Magic's extraction and fails when it cannot find it
   * - DR40
     - The core was 131,700 um2, of which 79,500 um2 held blocks. 26 of the 45 MIM units were dummies, and the array left 96 x 134 um empty on each side.
     - moderate
     - A 5 x 4 array inside a 4 um dummy MIM strip, the follower's capacitors over its resistor bank, and the blocks in two rows about one channel. The core is 73,585 um2 with the final device sizes.
     - ``core_area`` (``kb_core.area_um2``)
   * - DR41
     - Power-up with PD held low: HOLD fell at 0.56 V of VDD on a 20 us ramp, the follower's gate filter then lagged the replica, and OUT needed 15.4 us after the ramp to settle within 1%.
     - moderate
     - Three supply conditions on the timer were built and run (``doc/design_notes.rst``, Power-up with PD low). A level and ramp detector met the row at 3.6 to 4.8 us, but its comparators left operating points of the extracted core without a solution, so it is not kept. The row stays out of reach with those attempts, and the datasheet asks for PD high until VDD is in range.
     - ``powerup`` at every corner (row ``powerup``, at most 6 us from VDD reaching 1.14 V); ``wake``, ``startup`` and ``idd`` after the change
   * - DR42
     - The ``labels`` row of ``signoff/pending`` called signoff's status label a fault, but signoff labels a run by its least extracted block, and kb_bias, kb_otr and kb_inject are schematics.
     - moderate
     - The row is gone, and the README says why the status reads "on the schematic".
     - ``signoff/pending``
   * - DR43
     - The datasheet's plots came from an older run than the one its figures named.
     - minor
     - Every plot is drawn from the named run's folders and names that run under its title.
     - ``make plots`` after the sign-off run; reading the datasheet
   * - DR44
     - Disabled band-pass and notch outputs held at VSS would short VSG to VSS through kb_otr's clamps, which stay closed in power-down.
     - serious
     - Disabled outputs held at VSG by their own transconductor's clamp, each new path cut at its source, and the idd bench adding VSG's source current.
     - not built: ``bp_notch`` in ``signoff/pending``
   * - DR45
     - A full twin of the follower's copy adds 0.45 pF at node A, which moves f0 by 4.3% and the gain at f0 by 3% when the notch is enabled.
     - serious
     - A one-unit twin (K/5), the notch's band-pass copy at a fifth and the notch transconductor at gmR/5.
     - not built: ``bp_notch`` in ``signoff/pending``
   * - DR46
     - The notch depth is limited by the loop's excess phase at N1, to 17 to 25 dB, with its null 7 to 11% above the band-pass peak.
     - serious
     - A notch copy about 7.5% weaker than a fifth of the damping output, set from the extracted lags, and the notch frequency held within 15% of its typical value.
     - not built: ``bp_notch`` in ``signoff/pending``
   * - DR47
     - With both new outputs on, the supply current reaches about 220 uA against 200 uA.
     - serious
     - No dummy outputs on OTA2, the two new transconductors at most 25 uA together, the one-unit twin.
     - not built: ``bp_notch`` in ``signoff/pending``
   * - DR48
     - A full-scale LED edge swings OUTBP 38 to 43 mV below VSG, which the window bench's 20 kHz signal does not reach.
     - moderate
     - The window bench adds a full-scale pulse and a 0.5 uA tone at the band-pass peak, and measures OUTBP and OUTNOTCH.
     - not built: ``bp_notch`` in ``signoff/pending``
   * - DR49
     - At 1.25 uA DC, OTA2's iA - iB, at most three times IBF2, could not carry K times the input: f0 0.682 MHz, gain at f0 0.50 at ff, 1.14 V, -20 C.
     - serious
     - Centred OTA outputs (``doc/design_notes.rst``, f0 at full scale, cold).
     - ``ac`` at 1.25 uA DC at every corner, -20 C and 85 C (rows ``f0_full_scale`` and ``gain_f0_full_scale``); ``make crossings`` at 0, 0.5 and 1.25 uA
   * - DR50
     - A 0.25 uA step from a dark input rises faster than the small-signal AC response predicts, because it takes OTA2 from its resting imbalance towards balance, where its gm is higher. A tester constant taken from AC alone reads high at every corner.
     - moderate
     - The constant is the transistors' AC constant at tt times the model's ratio at tt of its step constant to its AC constant.
     - ``make records`` (record ``tester``, which fails when the constant in ``kaybiq/measure.py`` lies more than 0.0005 from the one it derives); ``tester`` rows
   * - DR51
     - The centred outputs' copies differ from their diodes in finger width (1.25, 2.82, 5.3 and 9 um against 2 and 6 um), and narrow- and wide-finger effects move each ratio by several percent, which moves the point where each output is zero.
     - moderate
     - XNMP drawn 4% wide, XNMM 6% narrow and XPOM 2% narrow, the shifts the kit's models give each finger.
     - ``dc`` (``vos0_mv``) and ``offset`` under mismatch at tt; ``window``
   * - DR52
     - The tester read 8.34% at ff, 1.14 V, 85 C, a crossing no row held, and no bench showed kb_otr's own loop: 17.8 degrees at fast with no load.
     - moderate
     - A row at that crossing; a loop bench at its sense pin.
     - ``tester_f0_low_supply``; ``otrloop`` (rows ``transconductor_margin`` and ``transconductor_gain_margin`` at 0 and 0.1 pF)
   * - DR53
     - HOLD was high all through power-down, so the clamps tied N1, N2 and OUT to VSG while the OTA and transconductor supplies were cut: at fast the IP drew 146.7 nA from VSG, 253.7 nA in all against 200 nA.
     - serious
     - HOLD is low in power-down and rises as PD falls (a NAND with PDXB in kb_bias).
     - ``idd`` with VSG's source current counted (rows ``powerdown_current`` and ``powerdown_reference_on``); ``wake``; ``pulse``
   * - DR54
     - Tester 11.8% at ss, bcs, 1.14 V, 27 C: the follower's zero at f0 and a fixed test step made the rise constant follow the passives' corners.
     - serious
     - Zero capacitor 1.2 pF, 0.76 pF units, trimmed test current.
     - ``signoff/kaybiq_crossings.toml``
   * - DR55
     - With the zero capacitor halved a fitted loop model gave the follower 42 degrees at ss with bcs passives, a crossing no row ran.
     - serious
     - None needed: ``cfloop`` at ss, bcs, 1.14 V reads 49.9 to 51.0 degrees from -20 C to 85 C (schematic follower).
     - row ``follower_margin_crossings`` at ss, bcs and ff, wcs, -20, 27 and 85 C
   * - DR56
     - IBT rests near VDD while dumped and falls to IN's level when TEST rises, so its node's charge enters IN against the step. At low codes the test current is smaller and the charge weighs more, which shortens the rise where the constant is already lowest.
     - moderate
     - None: the tester bench simulates the edge with the transistors, and its error at ss, bcs (code 5) is within the limit. The charge itself was not measured apart.
     - ``tester`` rows, ``tester_crossings``
   * - DR57
     - A stack of four fingers carries less than a quarter finger (DIBL in the single reference finger), so IBT is less than an eighth of IBF2 and the model's test current is off.
     - minor
     - The stacks were replaced by a trimmed copy of IBF2 and a PMOS divider (the stacks also cost an operating point); IBT / IBF2 is 0.112 to 0.123 over tt, ss and ff, -20 C to 85 C and codes 0, 8 and 15 (kb_bias alone). The model takes its test current from the bias block run at each corner.
     - model bench (``itest`` from the bias block run); ``tester`` rows
   * - DR58
     - Tester 9.17% at tt and 10.29% at slow on one mismatch sample: Q rests on small mirror copies, and each percent of Q moves the rise two.
     - serious
     - OTA PMOS bias copies at four times the area; larger NMOS mirrors cost poles.
     - ``tester`` under mismatch at tt, slow and fast
