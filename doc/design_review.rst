Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it at the worst corner and recomputed its budgets. Each case below held for the plan, and the plan was fixed before the first circuit. A second reading of the plan added DR10 and DR11.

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
     - Itest = 0.25 uA, a 1:20 copy of IREF. The rise constant is calibrated once from the typical schematic run.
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
     - a supply-step bench, not built yet (listed in ``signoff/pending``)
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
