Design notes
============

Each note records a failure met while the first circuit was built, its cause and the fix. Figures are from schematic runs at tt unless a corner is named.

Sizes written as parameters
---------------------------

The first OTA deck sized the pair and the degeneration with ``.param`` names inside ``w=`` and ``l=``. The PSP and r3_cmc models stopped with ``Formula() error`` on the unresolved length. Every cell now carries literal sizes, and a sweep edits a copy of the cell outside the project.

rppd has three pins
-------------------

rppd is a subcircuit with a substrate pin, so a two-pin instance gave ``unknown subckt``. Every rppd has its third pin on VSS.

The OTA diode sat on an internal net
------------------------------------

The PMOS bias diode of ``kb_ota`` was drawn on a net named PB instead of the IB pin. No current flowed and every output read 1 nA. The diode and all unit sources now sit on IB.

Wide single fingers
-------------------

A 48 um single-finger PMOS pair showed a source-gate voltage 0.11 V above a 24 um pair at the same current density. The models fit narrower fingers, so fingers are now 12 um at most (``ng`` set to match) in the OTA and transconductor pairs and 10 um in the follower.

Sampled follower gate
---------------------

The first follower sampled its gate bias onto a capacitor while HOLD was high and left it floating afterwards, to keep the replica's noise off IN. In an operating point the floating gate was set by gate leakage, IN sat at 1.185 V, 15 mV under VDD, and the loop gain was 0.27. A PMOS pseudo-resistor in its own well made the operating point return NaN, and an NMOS one was too weak against the gate leakage (the gate rose to 0.79 V). The gate now sits on the replica with a 0.94 pF bypass. The replica's noise reaches IN through the sensor's 10 pF, and its devices (XRD, XPR, XNR) are among the largest noise sources (see the README).

Follower compensation
---------------------

With a 520 kohm zero resistor, the 0.2 pF of gate capacitance at node A made a pole near 1.2 MHz. The margin was 25 degrees and the closed-loop current gain peaked at 1.9 near 3 MHz. The zero resistor is now 21 kohm (80 um of rppd) and the shunt and its copy are 8 um / 2 um for more gm, which gives 61 degrees at tt.

Follower out of saturation at the fast corner
---------------------------------------------

At ff, 1.32 V and 85 C the shunt's gate drop fell to about 0.45 V, while IN sat 0.39 V under VDD and the power-down switch in series with the follower's drain dropped 0.18 V. The follower's drain rose above its source, the loop unity-gain frequency fell from 3.8 MHz to 1.5 MHz and the current gain had 36 degrees of phase at 1 MHz, so f0 read 0.80 MHz after trim. The replica diode is now 1 um / 2 um (IN 0.2 to 0.3 V under VDD) and the switch 4 um wide, which gives 14 degrees at 1 MHz at the fast corner.

Trim landed near the top code
-----------------------------

With 22.5 uS per OTA the typical search chose code 14, because the follower costs 13 degrees at 1 MHz, not the 5 to 8 degrees of the plan. The tails are now 2 IB per side and the degeneration 21 um of rppd, for 27 uS, and tt lands on code 6 or 7.

Wake benches started in power-down
----------------------------------

The wake and pulse decks held PD high at time zero, so the trim search ran its AC on a powered-down circuit and the operating point returned NaN. Both decks now start active, assert PD at 0.5 us and release it as before. The pulse deck also lacked an AC source on IN for the search.

Operating points after reset
----------------------------

The trim search first set each code with ``alterparam`` and ``reset``. After a reset the operating point often failed to converge, at any code, and the slow corner's final operating point failed at -20 C. A ``max(min(...))`` kink in the reference's PD factor made it worse. The search now sets the trim pins and the supply with ``alter``, the PD factor is a smooth step, and the sign-off options add ``vntol=1e-5``, which made every code converge from scratch at the slow corner.

Rise constant
-------------

The tester's 10-90% rise from the 0.25 uA step first gave f0 times rise time of 0.228, not the ideal 0.342, because of the follower's phase and the output pole outside the loop. A constant fitted on that bench's own typical run read 0.02% at tt by construction and hid the wrong Q (DR15). The second circuit first used the ideal 0.342, which read 6.5% at tt and 12.8% at fast with the extracted core, because the outside phase still shortens the rise. The constant was then taken from the typical AC response alone: ``rise_constant_from_ac`` computes the step response from the tester bench's AC data at tt, extracted. With the centred OTA outputs the 0.25 uA step from a dark input rises about 6 to 7% faster than that response predicts, because the step takes OTA2 from its resting imbalance towards balance, where its gm is higher (DR50). The constant is now that AC constant at tt times the model's own ratio at tt of its step's constant to its AC constant, which ``make records`` derives (``doc/records/tester.md``: 0.3407 x 0.9268 = 0.3158), and the record fails when ``kaybiq/measure.py`` holds another. The gain-at-f0 row guards the Q that the constant assumes.

Noise shares
------------

The block shares first summed the sub-sources that ngspice prints under each device total (``_flicker``, ``_idid`` and so on), which gave figures in the tens of microamperes. Only device totals are summed now.

Transconductor degeneration
---------------------------

The plan asked for gm R/2 near 3 in ``kb_otr``. At 6 uA a side the pair's 2/gm is about 18 kohm, so the 31 kohm of rppd that gives 20 uS reaches gm R/2 of about 1.7 only. A larger ratio needs more tail current or a wider pair, and costs noise at OUT, which refers to the input one to one. R_T stays within 44 to 52 kohm over the three corners, and THD at 0.5 uA is under -47 dB, so the first cut keeps this ratio.

Second circuit
==============

The second circuit follows the second version of the plan: a follower of current gain K = 2.5, OTAs and a transconductor whose outputs are formed as iA - iB, a filtered follower gate, and C2/C1 predistorted for the phase outside the biquad. The notes below record what its runs changed.

Follower phase at 1 MHz
-----------------------

The plan expected about 12 degrees from the follower at 1 MHz. With the 2.5-fold copy on node A and a shunt long enough for its flicker noise, the follower gives 20 to 23 degrees (block deck and ``cfloop``, ``phase_1mhz_deg``), and the trim search at the slow corner ran out of codes (code 15, f0 0.926 MHz). The shunt length trades the two directly:

.. list-table::
   :header-rows: 1

   * - shunt length
     - phase at 1 MHz, tt
     - margin, tt
     - follower noise share, ss, 1.14 V, 85 C
   * - 2 um
     - 14 deg
     - 53 deg
     - 2.26 nA
   * - 2.5 um (kept)
     - 20 deg
     - 63 deg
     - 2.05 nA
   * - 3 um
     - 23 deg
     - 53 deg
     - 1.90 nA

The shunt's flicker noise at fixed overdrive grows with its current and falls with its area, while the loop's speed grows with current and overdrive and falls with length, so only overdrive helps both. The IN drop (0.24 to 0.35 V below VDD over temperature) caps it near 0.2 V. The extra phase is absorbed by C2/C1 (3.75, with the extracted core's wiring) and by OTA gm, not by the follower.

Return cascodes in the follower
-------------------------------

The second circuit's return sink had no cascode. A cascode over a degenerated sink needs more than the 0.29 V that N1's bottom edge then left at ss, 1.14 V, 85 C, because PSP puts the saturation voltage near 0.13 V there even in weak inversion, and the five degenerated units alone seemed to have output resistance enough. They did not: their 1.7 uS at N1 carried a current that changed with N1's level, which moved OTA2's resting point at full scale (see f0 at full scale, cold). With OTA1's pins exchanged N1 rests above VSG, and with VSG at 0.455 V the return sink has cascodes XKO1 to XKO5 at the density of the follower sink's, on the follower's own cascode gate.

Cascodes on the OTA copies only
-------------------------------

A cascode on the diode side of the OTA's NMOS mirrors cannot stay saturated at ff and ss at 85 C, because the diode's gate voltage falls under the mirror's drain level plus the cascode's saturation voltage. Only the copies are cascoded, biased by one unit of current into a dense diode whose level tracks the copies' saturation voltage within about 20 mV from -20 C to 85 C.

Reference node lost in the operating point
------------------------------------------

With the new blocks, the window bench's VSG sweep failed one operating point in about eighty at tt, -20 C ("trouble with node iref"). The bench's reference is a behavioural current source whose compliance factor shuts it near VDD, which left IREF without a conductance once Newton pushed it there. The bench now gives the reference 100 Mohm of output resistance, as a real one has, and the sweep converges at every point.

Window sweep end
----------------

At the fast corner the window's top edge passes 0.85 V, where the first sweep ended, and the post step rightly refused to report an edge. The sweep now runs to 1.05 V.

Loop-gain sign check
--------------------

The loop-gain measure refused any loop whose phase at 1 kHz exceeded 45 degrees, as a guard against a sign slip. The new follower's high-resistance sinks put a pole near 1 kHz on node A, so a sound loop starts near -45 degrees. The guard now refuses only a phase beyond 120 degrees, where a sign slip lands (180 degrees).

Diode-connected devices in the saturation row
---------------------------------------------

PSP's vdss in weak inversion can exceed the gate-source voltage of a diode-connected device when hot, so the ``op`` row read a negative margin for diodes that are saturated by their connection. Devices whose drain and gate voltages agree within 1 mV are left out.

Trades
------

Each line below compares two schematic states, with noise at ss, wcs passives, 1.14 V and 85 C (``noise --corner slow --at temp=85``, .noise estimates) and supply current at tt (``idd``).

.. list-table::
   :header-rows: 1

   * - lever
     - from
     - to
     - noise
     - supply current
     - other effect
   * - follower current gain K
     - 1 (first circuit)
     - 2.5
     - OTA and transconductor shares divided by 2.5 in amplitude; follower's shunt and sink unchanged
     - 87 to about 102 uA with the first OTA cut
     - follower phase at 1 MHz 13 to 21 degrees, C2 from 4.5 to 11.25 pF
   * - transconductor degeneration, gm R/2
     - 1.7 (first circuit)
     - about 0.5
     - transconductor share 2.58 to 1.25 nA (with K)
     - 20 to 25 uA in the block
     - THD at 0.5 uA, tt, from -51 to -39.9 dB; R_T rests more on the pair's gm (46.7 to 54.9 kohm over the corners)
   * - transconductor tail
     - 5 units a side, gm R/2 about 0.45
     - 6 units, gm R/2 about 0.8
     - 2.88 to 2.92 nA in all
     - 120 to 125 uA
     - THD at 0.5 uA, slow, from -35.0 to -41.2 dB (see Transconductor linearity)
   * - OTA pair degeneration, gm R/2
     - 0.35
     - 0.1
     - none (OTA noise refers to the input through K, not gm)
     - none
     - tt trim code 12 to 6, slow code 15 (end) to 8
   * - OTA NMOS mirrors, gm/I
     - 15.3
     - 9.2 (VSG raised from 0.35 to 0.41 V to make room)
     - OTA1 1.26 to 0.98 nA, OTA2 1.49 to 1.18 nA
     - 102 to 118 uA with three-to-one turnarounds
     - window bottom margin at ss 85 C 80 to 66 mV
   * - follower shunt length
     - 2 um
     - 2.5 um (3 um tried)
     - follower 2.26 to 2.05 nA (1.90 at 3 um)
     - none
     - phase at 1 MHz 14 to 20 degrees (23 at 3 um), margin 53 to 63 degrees (53 at 3 um)
   * - predistortion C2/C1
     - 2
     - 3.75 (3.5 on the schematic was tried first; the extracted core read 0.743 at tt and 0.777 at fast with it)
     - none
     - none
     - gain at f0 from 0.94 of DC to 0.694 to 0.742 over the corners with the core extracted (C2/C1 = 3.75)

Crossings
---------

The block benches ran once at the crossings of the ranges with ``make crossings`` (``scripts/crossings.sh`` on ``runs/crossings.toml``, core extracted, the sources of the repair in Tester error at the crossings of the passives), the ac bench dark, at 0.5 uA and at full scale (1.25 uA). Every bench ran, and every figure is inside its limit. That run printed the tester's errors with the earlier constant 0.3352; the errors below come from the tester's post step run again on the same runs' files with the constant 0.3164. Those sources predate the OTAs' larger PMOS bias copies (Tester error under mismatch), which moved the tester's nominal errors by less than 0.2% in copies of the extracted netlists. The step's constant (f0 times the rise) spreads from 0.301 at ss, bcs to 0.326 at ff, bcs, 1.32 V, -20 C, 8%. The crossings ss, bcs, 1.14 V (27 C and -20 C) and ff, wcs, 1.32 V, 27 C are rows of ``signoff/kaybiq_crossings.toml``, for the tester and for the follower's margin.

.. list-table::
   :header-rows: 1

   * - crossing
     - follower margin (deg)
     - follower phase at 1 MHz (deg)
     - trim code, f0 at 0.5 uA (MHz)
     - f0 dark / at 1.25 uA (MHz)
     - gain at f0, 0.5 uA / 1.25 uA
     - R_T (kohm)
     - bias start-up (us)
     - step constant, tester error (%)
     - least saturation margin (mV)
   * - ss, wcs, 1.14 V, -20 C
     - 56.2
     - -15.2
     - 13, 1.007
     - 0.952 / 1.047
     - 0.745 / 0.748
     - 53.1
     - 2.69
     - 0.309, 2.29
     - 17.4
   * - ff, bcs, 1.14 V, 85 C
     - 53.5
     - -15.0
     - 4, 0.989
     - 0.895 / 0.987
     - 0.741 / 0.739
     - 48.1
     - 0.56
     - 0.315, 0.30
     - 7.7
   * - ff, bcs, 1.14 V, -20 C
     - 51.0
     - -12.6
     - 4, 0.989
     - 0.916 / 0.954
     - 0.740 / 0.688
     - 48.4
     - 2.07
     - 0.324, 2.39
     - 8.8
   * - ss, wcs, 1.14 V, 85 C
     - 57.7
     - -17.3
     - 13, 1.007
     - 0.931 / 1.019
     - 0.741 / 0.752
     - 53.2
     - 0.85
     - 0.307, 3.15
     - 6.6
   * - ff, bcs, 1.32 V, -20 C
     - 51.7
     - -12.3
     - 4, 0.989
     - 0.934 / 0.967
     - 0.736 / 0.684
     - 48.3
     - 2.30
     - 0.326, 2.98
     - 8.3
   * - ss, bcs, 1.14 V, 27 C
     - 50.3
     - -13.3
     - 5, 1.000
     - 0.922 / 1.002
     - 0.762 / 0.746
     - 48.2
     - 0.72
     - 0.301, 5.03
     - 17.5
   * - ff, wcs, 1.32 V, 27 C
     - 58.0
     - -15.6
     - 12, 1.010
     - 0.966 / 1.058
     - 0.723 / 0.730
     - 52.8
     - 2.27
     - 0.325, 2.76
     - 32.8

Noise before and after
----------------------

Both columns are .noise estimates at ss, wcs passives, 1.14 V and 85 C, integrated from 1 kHz to 1 MHz and referred to the input, on the schematic (``signoff sim signoff/kaybiq.toml noise --corner slow --at temp=85``, with ``--schematic`` for the second circuit, so that the core's devices keep their names; the extracted core gives 2.88 nA at that corner). The first circuit trimmed to code 13, the second to code 8.

.. list-table::
   :header-rows: 1

   * - block
     - first circuit (nA)
     - second circuit (nA)
   * - follower (kb_cf)
     - 3.78
     - 2.08
   * - OTA1
     - 3.43
     - 1.00
   * - OTA2
     - 3.21
     - 1.22
   * - transconductor (kb_otr)
     - 2.58
     - 1.26
   * - bias
     - 1.06
     - 0.16
   * - total
     - 6.61
     - 2.87

The largest devices of each circuit, in nA:

.. list-table::
   :header-rows: 1

   * - first circuit
     - nA
     - second circuit
     - nA
   * - cf.xs (shunt)
     - 1.69
     - cf.xs1, cf.xs2 (shunt units)
     - 1.00 each
   * - cf.xc (copy)
     - 1.69
     - otr.xnmo (output copy)
     - 0.59
   * - cf.xrd (gate replica)
     - 1.56
     - cf.xra1, cf.xra2 (sink degeneration)
     - 0.52 each
   * - otr.xnmo, otr.xnma (mirror)
     - 1.19 each
     - otr.xnmt (turnaround copy)
     - 0.51
   * - ota1.xnmp (output copy)
     - 1.11
     - ota2.xnmm, ota1.xnmp (output copies)
     - 0.49, 0.48
   * - ota1.xnma (mirror)
     - 1.10
     - ota1.xnmm, ota2.xnmp (output copies)
     - 0.46, 0.45
   * - cf.xnr, cf.xpr (replica sink and mirror)
     - 1.09 each
     - cf.xf1, cf.xf2 (follower units)
     - 0.43 each
   * - cf.xnba (follower sink)
     - 1.06
     - ota2.xma (pair)
     - 0.42
   * - ota2.xnmm (output copy)
     - 1.03
     - cf.xc1 to cf.xc5 (copy units)
     - 0.41 each

The gate filter took the replica off the list (the 2.7 Mohm resistor gives 0.19 nA), K divided every OTA and transconductor device by 2.5, and the iA - iB outputs removed the fixed PMOS sources and the tails. What remains on top is the follower's shunt, whose noise K does not divide.

Signal ground
-------------

VSG moved from 0.35 V to 0.41 V once the second circuit's window was measured, and to 0.455 V with the centred OTA outputs, when N2 rested low enough at ss, 85 C to take OTA1's output cascode out of saturation (see f0 at full scale, cold). In the window runs of the present sources (``signoff sim signoff/kaybiq.toml window``, core extracted, -20 C and 85 C at each corner) the window common to all corners runs from 0.343 V to 0.604 V, both edges at ss, 1.14 V, 85 C, and the least margins are 76 mV at the bottom and 82 mV at the top, both there, against the 15 mV the window rows keep.

Transconductor linearity
------------------------

The THD stretch row read -39.9 dB at tt and -35.0 dB at slow (0.5 uA at 20 kHz on 0.75 uA). The model, with each block's tanh curve made linear in turn, put nearly all of it on the transconductor: -51.7 dB at slow with a linear transconductor, -34.8 dB with linear OTAs. At a fixed gm the linear range of the degenerated pair grows with its tail current, and the model asked for about 1.5 times the range. Four versions of ``kb_otr`` were run on the transistors with the core extracted (``thd``, ``noise --at temp=85``, ``op`` and ``dc`` at slow, ``idd`` at tt), each with its mirrors widened with the tail so that their densities stay, and the degeneration set for 50 kohm:

.. list-table::
   :header-rows: 1

   * - tail units a side
     - gm R/2
     - THD at slow
     - noise at ss, 85 C
     - saturation margin at slow
     - supply at tt
     - outcome
   * - 5 (before)
     - 0.45
     - -35.0 dB
     - 2.88 nA
     - 2.6 mV
     - 120 uA
     - stretch row missed
   * - 8
     - 1.3
     - -51.0 dB
     - 3.007 nA
     - not run
     - 134 uA
     - noise row missed; R_T 59.0 kohm at slow, too close to 60
   * - 7
     - 1.1
     - -45.5 dB
     - 2.963 nA
     - 1.7 mV
     - 129 uA
     - every row met, 1.2% left under the noise limit
   * - 6, cascodes of four 7.8 um fingers
     - 0.8
     - -40.3 dB
     - 2.918 nA
     - -4.6 mV
     - 125 uA
     - the output copy left saturation at full scale
   * - 6, cascodes of three 13 um fingers
     - 0.8
     - -41.2 dB
     - 2.923 nA
     - 8.3 mV
     - 125 uA
     - kept

The narrow-fingered cascode needed more gate drive at the same density and pulled the output copy's drain down. With wider fingers at 0.8 of the density the copy keeps 8 mV at slow and the cascode 8.6 mV at fast.

The ``dc`` and ``op`` benches then ran once more at the six crossings of ``runs/crossings.toml`` (schematic): R_T stayed within 46.6 kohm (ff, bcs, 1.14 V, 85 C) and 54.5 kohm (ss, wcs, 1.14 V, -20 C), and the least saturation margin was 7.1 mV (ff, bcs, 1.14 V, 85 C). The other benches of the crossings were not run again.

Model
=====

The model (``model/kaybiq.va``) and its bench (``python3 -m kaybiq.modelbench``) were built on the second circuit with the extracted core. The notes below record what the bench's first runs at tt showed and how each was fixed. Figures are the f0 and gain at f0 of the model against the transistors at tt, code 7, in the same bench.

A reserved word
---------------

OpenVAF refused an internal node named ``timer``, a Verilog-AMS keyword. The HOLD timer's node is ``holdtime``.

The follower as one resistance and one inductance
-------------------------------------------------

The first model took the follower's input impedance at 1 MHz as a resistance in series with an inductance (1509 ohm and 267 uH). With the sensor's 10 pF that is a resonance at 3.1 MHz with a Q of 3.4, far sharper than the loop's 66 degrees of margin allows, and the model's gain at f0 read 0.80 against 0.72. The input impedance is 226 ohm at low frequency and grows resistive as the loop gain falls, so the branch is now the low-frequency resistance in series with an inductance that has a resistance across it (444 uH and 3.4 kohm at tt), which meets the measured impedance at both frequencies. The copy's current gain also falls faster than its phase would allow for a single pole (0.85 of its DC value at 14.7 degrees), so it has a pole and a zero.

OTAs characterised alone
------------------------

With the OTAs simulated alone (schematic, with their estimated wire loads), the model's f0 was 1.1% above the transistors with the extracted core, but 0.9% below them when both were schematic. The drawn OTAs lag more at 1 MHz than their wire-load estimates say (8.6 to 11.3 ns against 7.2 to 7.4 ns). The bench now opens the extracted core's loops instead: N1 and N2 are brought out as ports of a copy of the extracted subcircuit, N1, N2 and OUT are held at the transistor run's levels, and each is driven in turn. The OTAs alone still give their DC curves, which extraction does not change. A check that solves the measured three-port at 1 MHz gave the transistors' V(N1), V(N2) and V(OUT) within 0.3% and 0.2 degrees.

Offsets from the OTAs alone
---------------------------

With the extracted core's small-signal parameters, f0 was still 1.2% low and the gain at f0 read 0.712 against 0.719. The model's N2 rested at 23 mV above VSG against the transistors' 19 mV, because the offsets came from the OTAs alone and the follower's DC output was left out. OTA2's gm at the model's own operating point was 2% low. The model now carries one offset current into each of N1, N2 and OUT, which the bench sets so that the model rests at the levels the block runs were taken at, and each gm is scaled so that the curve's slope there equals the core's. The error fell to 0.16% at tt, 0.04% at slow and 0.24% at fast.

Two-point AC sweep
------------------

``ac lin 2 1k 1meg`` gave one point, not two, and the bench stopped on its frequency check. The block runs now sweep ``ac dec 1`` from 1 kHz to 1 MHz and take the first and last points.

The reference pin without capacitance
-------------------------------------

The first duty-cycle record failed on every power-down release ("timestep too small", node iref). In power-down the bench's reference lifts IREF to VDD, and the model's square-law diode then drew 1.8 mA with no capacitance to slow the pin. The model now has 2 pF on IREF, for the gates of the reference and cascode diodes and their copies.

Model distortion
----------------

The tanh curves were first fitted to the OTAs' and the transconductor's DC sweeps within 150 mV of their crossings, with the centre at the crossing, and the model's THD at 0.5 uA, 20 kHz read -35.1 dB against the transistors' -39.9 dB. A degenerated pair is flatter in the middle and sharper at the ends than a tanh, so a wide fit overstates the curvature that the signal sees, and a centre moved to balance the operating point changes the even harmonics. With the wider transconductor the gap grew to 4.5 dB (-41.5 against -46.0 dB). The fit now spans 40 mV below the crossing to 90 mV above it, the range the nodes swing through from rest to full scale, with the centre and an offset current free, and the model balances its operating point with the node offset currents instead. The model then read -44.7 dB, 1.2 dB above the transistors. The offset currents have since given way to the blocks' own offsets (see Model from block runs alone), and ``doc/records/thd.md`` gives the present figure.

Model from block runs alone
===========================

The model bench no longer takes anything from the whole-circuit run. The OTAs, the follower and the transconductor alone, each output held at VSG, give the tanh curves with their offsets, the output sweeps from rail to rail and the follower's DC output. The bias block alone gives the trim's base and bit weights. The model then rests at its own levels, and the extracted core with its loops opened is run at those levels for the small-signal parameters, at code 7 and again at codes 0 and 15 for the trim's effect on gm and the mirror lags. The model runs its own trim search at 27 C and 1.2 V with parameters taken at those conditions, and only then goes back to the corner. The notes below record what the first runs of this bench showed. Figures are model against transistors with the core extracted, from ``signoff sim signoff/kaybiq.toml model --corner CORNER``.

A limit divided by the bias
---------------------------

The first model with soft limits stopped in its operating point ("trouble with node iref"). The limit divided each curve by an amplitude that scaled with the bias, which is zero where Newton starts, and OpenVAF's ``pow`` of a negative base gave NaN. The limit now acts on the curve before the bias scales it, and its fourth power is written out as products.

The follower's window read its conductance
------------------------------------------

The follower's output falls by about 2 uS from rest before its copy collapses near 0.74 V at tt. Normalised by its current at VSG alone, the sweep gave a window 94 mV wide that took 4% off the copy at N1's rest level, and the model's transimpedance read 47.5 kohm against 49.6 kohm. A straight line through the level is now taken out before the edge is sought, because the node conductance already carries that slope. At fast, 85 C and 0.5 uA the line alone reaches zero before the edge, so the follower's window is taken at full scale (1.25 uA).

One power law for the trim
--------------------------

With gm and the lags as one power of the filter bias, fitted through codes 0 and 15, the model read +2.0% at code 0 and -0.4% in the middle codes at tt. gm's exponent is 0.78 from code 0 to code 7 and 0.71 from code 7 to code 15, because the pairs leave weak inversion as the bias grows. ln(gm) and the lags' speed are now quadratic in the logarithm of the bias ratio, exact at the three measured codes, and the worst code at tt reads 0.7%.

Reference capacitance charged in power-down
-------------------------------------------

The model's power-down current read 8.2 nA at tt against 1.85 nA from the blocks with PD high. The 2 pF of the reference's diode gates sat on the IREF pin, and the bench's 100 Mohm reference resistance was still charging it 18 us into power-down. The capacitance now sits behind the model's power-down cut, as the gates do behind the transistors' cut.

The follower's branch current in power-down
-------------------------------------------

At slow the model's power-down current read 4.8 nA against 0.27 nA from the blocks. The follower's input branch holds its current in an inductance that ran down over lin / rin (about 2 us) into power-down, from VDD into IN. The branch state is now discharged while PD is high.

A soft limit in the linear range
--------------------------------

The first soft limit, i / (1 + (i / a)^4)^(1/4), brought each OTA's tanh from 5.9 uA down to the 5.5 uA its block saturates at, but it also compressed OTA2's M output, which carries K times the input at N1. THD at 0.5 uA, 20 kHz on 0.75 uA read -42.7 dB on the model against -46.0 dB on the transistors, and -44.1 dB with no limit. An eighth-order limit reaches the same saturation and reads -44.2 dB.

Measurements
============

The notes below record faults in the post steps and benches, found once the extracted core and the top level were fed to them. Figures are from single-bench runs with the core extracted (``signoff sim signoff/kaybiq.toml BENCH --corner CORNER``), and noise figures are .noise estimates.

Noise shares of the extracted core
----------------------------------

Magic renumbers the devices of the drawn core (``x104``), so the noise post printed one share per extracted device (``in_share_0_na`` to ``in_share_321_na``) and no follower or OTA share. Each element of the core is now placed in its block from the run's own ``cells.spice``:

- a net named after the block's instance (``xcf_``, ``xota1_``, ``xota2_``),
- a core pin that only one block uses (IN and IBC for the follower, IBF1 and IBF2 for the OTAs),
- Magic's unnamed nets (``net_...``), from elements already placed, which carries the split rppd segments,
- for elements on shared nets alone: dummies, the C1 and C2 units, the HOLD clamps by the OTA input they clamp, the OTAs' supply cut (``swo``) and the extraction's 1e15 ohm ties on floating nets (``ties``).

An element that fits none of these, or joins two blocks, fails the bench. The first version also placed the wire capacitances, and a coupling capacitance carried the floating-net ties into the follower. Capacitances are no longer placed. At tt the extracted core gives 1.96 nA for the follower, 0.89 nA for OTA1, 1.07 nA for OTA2 and 1.23 nA for the transconductor. The same bench on the schematic (``--schematic``) gives 1.96, 0.88, 1.06 and 1.25 nA.

Saturation row and the follower
-------------------------------

The saturation row left out every device shorter than 0.6 um as a switch, which also left out the follower units (XF1, XF2) and the copy units (XMC1 to XMC5) at 0.5 um. Switches are now left out by their gate net: PD, PDN, PDX, PDXB, HOLD, HOLDB, TEST, TSTN, TSTX, TSTXB, TRIM0 to TRIM3, TRN0 to TRN3, TEN0 to TEN3 and the HOLD trigger's HS and CAPN. The gate comes from the run's ``cells.spice`` and ``run.sp``, because the extracted devices carry no name of their own. Note that ``show`` cuts device names at 21 characters. The extracted core's names fit, but a schematic core's do not (``n.xdut.xcore.xota1.xn``), so that run fails instead of mixing up devices. The kit's rppd resistors are listed by ``show n`` as well, and the first version failed on them. Only devices that print a Vds are looked up now.

With the follower counted, the least margin at ff, 1.32 V, 85 C moved to XF1 and XF2 at rest (2.6 mV, ``op --corner fast --at temp=85``). At ss, 1.14 V, 85 C the row fails at full scale on OTA2's turnaround cascode XNCTB (-12.3 mV), as the review found.

Dead wake and start-up records
------------------------------

The settling time took the last sample as the final value and never checked it, so a dead output passed the wake and start-up rows. The wake post now fails unless V(OUT) - V(VSG) ends within 20% of 50 mV (1 uA through 50 kohm). The start-up post fails unless each bias current ends within 5% of the same current in an operating point with PD low, which the deck computes at the corner before the transient. The DC values of the supply and PD sources set that operating point, and their PWL values drive the transient. Both posts also fail a record that is already at its final value at the release, because nothing was measured.

The start-up deck wired the blocks by hand with a probe source in each bias line and had drifted from the top level, so the transconductor ran without its supply cut. It now instantiates ``kaybiq`` through ``benches/dut.spi``. With no probe left, each line's current is the sum of the drain currents (``@...[ids]``) of its copy cascodes in kb_bias, saved before the transient (``benches/bias_currents.spi``). At tt the bias lines settle within 2.02 us, and every final current lies within 0.005% of the operating point.

The transconductor's loop
-------------------------

kb_otr is wired with OUT on its own input pair, so it is a loop of its own, and no bench showed its stability. Its side-B gate is now a sense pin, OUTS, which the top level ties to OUT, and ``python3 -m kaybiq.otrloop`` (bench ``otrloop``) parts that tie in a copy of the top level, injects a voltage and a current at the cut in turn (Tian's method) with the whole circuit trimmed, dark and at 1.25 uA, and prints the phase and gain margins and the impedance at OUT with the loop closed. The rows ``transconductor_margin`` and ``transconductor_gain_margin`` print the worse of dark and full scale at 0 and 0.1 pF at OUT, and gate nothing, because the specification sets no margin figure. On the present sources (``signoff sim signoff/kaybiq.toml otrloop``, core extracted):

.. list-table::
   :header-rows: 1

   * - corner, load at OUT
     - phase margin, dark / 1.25 uA (deg)
     - gain margin, dark / 1.25 uA (dB)
     - impedance at OUT: at 1 kHz (kohm), peak over it, at (MHz), dark
   * - tt, 0 pF
     - 28.4 / 38.8
     - 7.4 / 14.4
     - 20.1, 3.2, 24.1
   * - tt, 0.1 pF
     - 37.3 / 44.2
     - 9.8 / 16.2
     - 20.1, 2.2, 19.8
   * - slow, 0 pF
     - 30.9 / 42.6
     - 8.2 / 16.5
     - 21.6, 2.9, 23.5
   * - slow, 0.1 pF
     - 39.8 / 47.4
     - 10.6 / 18.5
     - 21.6, 2.0, 19.1
   * - fast, 0 pF
     - 25.3 / 34.4
     - 6.5 / 11.9
     - 18.8, 3.7, 24.3
   * - fast, 0.1 pF
     - 34.2 / 40.3
     - 8.7 / 13.6
     - 18.8, 2.4, 20.3

The loop's unity gain lies between 14 and 22 MHz, and OUT's impedance peaks near it, about 20 times f0; at 1 MHz the impedance at fast with no load is 0.4% over its value at 1 kHz, so the filter's response sees little of the peak. Before the transconductor's output was centred, the same bench read 17.8 degrees and 4.3 dB at fast with no load; the wider XMB adds capacitance at OUT, which is the loop's dominant node. A gate load under 0.1 pF gives a margin between the two columns.

Tester error at the low supply, fast and hot
--------------------------------------------

The tester bench runs at tt, slow and fast only, and the crossing ff, bcs, 1.14 V, 85 C read 8.34% against 8% on the design before the centred outputs, with its constant 0.3418. Each corner's rise constant spreads with the phase outside the biquad, and there the gain at f0 was 0.736, so the step rose faster than the constant assumes. The project row ``tester_f0_low_supply`` now holds the tester at that crossing. With the repair in Tester error at the crossings of the passives, the larger bias copies of Tester error under mismatch and the constant 0.3158 it reads 0.11% (``.ci/run`` on a clean clone of 0c03558, core extracted).

Circuit repairs
===============

The notes below come from single-bench runs of the schematic core with its estimated wire loads (``signoff sim ... --schematic``), used to compare versions before the core was redrawn. Noise figures are .noise estimates at ss, wcs passives, 1.14 V and 85 C (``noise --corner slow --at temp=85``). The figures of the final design are in the README.

Schematic operating points
--------------------------

ngspice's ``show`` cuts device names at 21 characters, so on a schematic core the devices of each OTA collapse into a few names (``n.xdut.xcore.xota2.xn``) and the first saturation runs counted 60 of about 94 devices. To compare versions of kb_ota on the schematic, the scratch copies renamed the core's instances to one letter (``xc``, ``xa``, ``xb``), which keeps every name whole. The extracted core in the sign-off runs has short names and needs no such step.

Saturation at full scale, ss, 85 C
----------------------------------

The turnaround resistors XRTA and XRTB were sized for 0.11 V at the rest current (11.7 uA), but the turnaround carries 16.3 uA at full scale, so the drop at wcs reached 0.16 V and OTA2's turnaround cascode XNCTB fell 11.2 mV into triode (schematic, ``op --corner slow --at temp=85``). XRTA and XRTB now drop 0.11 V at the full-scale current at wcs (12 um), and XRP and XRM keep three times their length (36 um). The least margin at ss, 1.14 V went from -11.2 to +10.0 mV at 85 C and from 7.9 to 6.0 mV at -20 C.

Flicker noise and the gain at f0
--------------------------------

The shorter degeneration raised the PMOS output sources' noise, so the mirrors and the PMOS turnarounds were enlarged at the same density. Each version below was run as noise at ss, 85 C and as ac at fast, where the gain at f0 is highest. Longer NMOS mirrors in the OTAs lower their poles, which adds phase outside the biquad and raises the gain at f0.

.. list-table::
   :header-rows: 1

   * - version (schematic)
     - noise (nA)
     - gain at f0, fast
   * - as signed off
     - 2.93
     - 0.721
   * - shorter turnaround resistors, OTA PMOS turnarounds and output sources and all transconductor mirrors at four times the area
     - 2.81
     - 0.718
   * - and OTA NMOS mirrors at 2.25 times the area
     - 2.74
     - 0.751
   * - and OTA NMOS mirrors at 1.56 times the area instead
     - 2.77
     - 0.733
   * - OTA NMOS mirrors unchanged, follower shunt and copy units at 1.56 times the area
     - 2.75
     - 0.744
   * - OTA NMOS mirrors at 1.56 times the area and a sixteenth C2 unit
     - 2.79
     - 0.719

The extracted core read 0.02 higher in gain at f0 than the schematic at fast, and the mismatch samples spread 0.015 above the nominal, so every version above 0.74 on the schematic would put a sample near the 0.78 limit. We kept the last version. The sixteenth C2 unit (C2/C1 = 4) takes back the phase of the longer mirrors, and costs about 0.02 nA because the trim raises the bias to hold f0. The follower's shunt is the largest single source left (1.0 nA each unit, 35% flicker), and its area costs the most phase at node A.

The redrawn core with that version read 2.78 nA, but the tester's error at fast rose from 7.25% to 8.48% (``tester --corner fast``, core extracted), over the 8% limit, while the schematic read 1.6%. The tester's constant comes from the typical response, so its error at a corner follows how far that corner's outside phase lies from tt's, and the trim takes the bias, and with it every mirror pole, lowest at fast. The extracted core adds the drawn diffusion and wiring on the turnaround nodes, where the four-times PMOS gates already sat. With the OTAs' PMOS turnarounds and output sources back at 4 um by 1 um the error at fast fell to 4.35%, but the error at slow rose to 8.52%. With the transconductor's mirrors back at their old size the error at fast rose to 12.5% instead, because their lag at OUT offsets part of the OTAs'. The PMOS turnarounds and output sources now sit between the two, at 6 um by 1.5 um (2.25 times the first area), where the tester read 7.27% at slow and 6.12% at fast (``tester --corner slow,fast --samples 0``, core extracted).

Those figures still used the tester's constant of the signed-off design (0.3252). Taken again from this design's typical AC response, as the constant must be, it is 0.3315, and the error at fast then reads 8.17%. The turnaround size moves the rise constants of all three corners together (0.3363, 0.3595 and 0.3155 at tt, slow and fast at 4 um by 1 um), so it cannot help once the constant follows the design. The OTAs' NMOS mirrors set the spread: back at 2 um by 2 um the rise constants are 0.3418, 0.3636 and 0.3226, and the tester reads 1.14%, -4.99% and 7.29% with the new constant 0.3418 (gain at f0 0.699, 0.674 and 0.722). Noise at ss, 85 C is then 2.85 nA, under the 3 nA limit but over the 2.8 nA stretch row. The design keeps the NMOS mirrors at 2 um, the PMOS turnarounds and output sources at 6 um by 1.5 um, the transconductor's mirrors at four times their area and sixteen C2 units.

Tester error over the corners
-----------------------------

The tester's constant comes from the typical AC response (0.3252), so its error at a corner is set by how far that corner's rise constant lies from tt's, and the mismatch samples spread about 2% on either side of it. The three versions of the OTA's PMOS turnaround, each on the redrawn core:

.. list-table::
   :header-rows: 1

   * - turnaround and output source
     - rise constant, slow / fast
     - tester error, slow / fast (%)
   * - 8 um by 2 um
     - 0.349 / 0.304
     - 5.59 / 8.48
   * - 4 um by 1 um
     - 0.349 / 0.315
     - 8.52 / 4.35 (samples at slow 6.7 to 9.7)
   * - 6 um by 1.5 um
     - 0.355 / 0.311
     - 7.27 / 6.12

The spread of the rise constant between slow and fast stays near 13% in all three, because the trim sets the bias, and with it the mirror poles, lowest at fast and highest at slow, while the follower's phase stays put. The turnaround size only moves the spread between the two corners, so the 8% row under mismatch at slow and fast (``tester_f0_mismatch_corners``) stays out of reach for this circuit. A smaller spread needs mirror poles that do not follow the trim, for example a fixed share of the OTA current in the mirrors, which is a change of architecture. The table uses the constant of the signed-off design (0.3252). ``runs/attempts/tester_corners_3.md`` holds the design before the centred OTA outputs, with its constant 0.3418; the present design's figures are in the README. That held until the repair in Tester error at the crossings of the passives, which narrowed the spread from the follower and the test step, and with it the row holds (README).

f0 at full scale, cold
----------------------

With 1.25 uA of DC input, f0 fell to 0.686 MHz and the gain at f0 to 0.497 at ff, bcs, 1.32 V, -20 C, and to 0.682 MHz and 0.50 at ff, bcs, 1.14 V, -20 C (rows ``f0_full_scale`` and ``gain_f0_full_scale``, and ``make crossings``, core extracted). At DC the follower puts K times the input, 3.1 uA at full scale, into N1, and OTA2's output into N1 must carry all of it. Its outputs were iA - iB, zero with the pair balanced, and the split tails let iA - iB reach at most three times IBF2, least at ff and cold (code 4, and a PTAT reference 16% under its 27 C value), about 1.4 uA a side. OTA2's input then stood 68.5 mV off balance at full scale and its incremental gm was about half its small-signal value. The benches had taken f0 at 0.5 uA only.

- Larger OTA tails, 4/3 and 5/3 of the old current with more degeneration to hold gm, took the full-scale f0 at ff, -20 C to 0.81 and 0.93 MHz, but the noise at ss, 85 C rose to 3.05 and 3.29 nA and the supply current to 144 and 163 uA, so neither was kept.
- Centred outputs, kept. Each output copies side B at 1.5 and side A at 0.6, so it is zero with side A at 5/7 of the tail, and XMA is twice XMB, so that split falls within about 25 mV of equal gates. OTA2 rests at that imbalance in the dark and swings through balance near mid-scale, which halves the largest imbalance at full scale. The tail current and its noise still reach both outputs alike and cancel.
- With the outputs centred, N2 rested low enough at ss, 85 C to take OTA1's output cascode out of saturation, and the follower's uncascoded return sink moved OTA2's resting point with N1's level (see Return cascodes in the follower). OTA1's inputs and outputs are exchanged, which keeps the biquad's signs and puts its resting offset above VSG, so N1 rests above VSG and the return sink has room for cascodes. VSG moved from 0.41 V to 0.455 V, and the side-A turnaround copy from 3:1 to 2:1, because side A now carries 5/7 of the tail, which keeps XNCTA saturated at ss, 85 C.
- The copies whose finger width differs from their diode's (XNMP 1.25 um, XNMM 2.82 um and XPOM 5.3 um against 2 um and 6 um) are drawn wider or narrower by 2 to 6%, the shift the kit's models give such a finger, so each ratio holds (DR51).
- With the core redrawn, the trim search chose codes 10, 15 (the end of the range) and 6 at tt, slow and fast, because the redrawn N1 carries about 204 fF of wiring, and the saturation row read -3.5 mV at ss, 85 C on OTA1's output cascode. The C1 and C2 units went from 0.75 to 0.68 pF. With the transconductor's wider XMB (see Transconductor second harmonic) the codes are 8, 12 and 4.

On the present sources (``signoff sim signoff/kaybiq.toml`` with every bench, core extracted) the full-scale rows read f0 0.981 to 1.052 MHz and gain at f0 0.689 to 0.731 at tt, slow and fast, -20 C and 85 C, the least at fast, -20 C, and the crossing ff, bcs, 1.14 V, -20 C reads 0.966 MHz and 0.694 (Crossings). Noise at ss, 1.14 V, 85 C is 2.87 nA (2.85 nA before), the supply current at tt 114.7 uA (125 uA before), and the least saturation margin 3.0 mV (fast, 85 C).

Transconductor second harmonic
------------------------------

With the repaired core (see f0 at full scale, cold) the THD stretch row read -39.9 dB at slow (``thd --corner slow``, core extracted), against -41.5 dB before, and VSG at 0.41 or 0.43 V gave the same. A DC sweep of the input from 0 to 1.3 uA on the same netlist at code 11, with a probe source between the core's OUT and the transconductor, split the curve: the core's current into OUT against the input has its second harmonic at -75 dB for 0.5 uA on 0.75 uA, and V(OUT) against that current at -39.8 dB. All of the distortion is the transconductor's, almost all second harmonic. Its output iB - iA is zero with OUT at VSG, so the input range from dark to full scale takes the pair from balance to one side of its curve only, and the curve's bend shows as even order. The same sweep gave -39.5 dB at ff, 1.32 V, -20 C and -39.9 dB at tt, 1.14 V, -20 C.

The transconductor's output now takes a B share of 0.43 and an A share of 0.57, as the OTAs take unequal shares, and XMB is twice XMA, so the output is zero with OUT near VSG while the pair balances near 0.7 uA of input, and the swing runs across the middle of its curve. The sweeps of the same netlist, the THD taken on the DC curve for 0.5 uA at 20 kHz on 0.75 uA (the bench runs at 20 kHz, far below f0, and the swept figure for the old transconductor, -39.9 dB, matched it):

.. list-table::
   :header-rows: 1

   * - pair XMA : XMB, output shares B : A, XRD
     - offset at OUT, tt / slow / fast (mV)
     - R_T, tt / slow / fast (kohm)
     - THD, tt / slow / fast (dB)
   * - 1 : 1, 0.5 : 0.5, 14.6 um (before)
     - 1.9 / 1.0 / 3.8
     - 50.7 / 53.6 / 48.2
     - -43.7 / -39.9 / -47.0
   * - 1 : 2 (24 and 48 um), 0.4 : 0.6, 14.6 um
     - not run / -8.5 / not run
     - not run / 55.3 / not run
     - not run / -60.8 / not run
   * - 1 : 2 (24 and 48 um), 0.42 : 0.58, 14.6 um
     - 3.1 / -0.7 / 8.5
     - 53.1 / 55.6 / 50.7
     - -63.7 / -54.7 / -61.0
   * - 1 : 2 (48 and 96 um), 0.42 : 0.58, 14.6 um
     - 0.1 / -3.0 / 4.6
     - 47.2 / 49.5 / 45.1
     - -62.3 / -53.4 / -63.7
   * - 1 : 2 (48 and 96 um), 0.43 : 0.57, 17 um (kept)
     - 0.3 / -2.9 / 5.1
     - 50.5 / 53.1 / 48.1
     - -60.8 / -52.6 / -66.3

The kept version reads -51.3 dB at ff, 1.32 V, -20 C, -52.6 dB at tt, 1.14 V, -20 C and -62.9 dB at ss, 1.14 V, 85 C in the same sweep. A narrower XMA would have served as well, but its mismatch reaches OUT one to one, so XMB was widened instead; the capacitance its gate adds at OUT is in every sign-off bench. The offset spread over the corners follows the pair's size ratio, a voltage near n UT ln 2 set against a ratio of currents, and stays within about 5 mV.

Power-down current through VSG
------------------------------

The idd bench read only VDD's current. Counting VSG's source as well, the fast corner (ff, bcs, 1.32 V, 85 C, code 4, VSG through 2 kohm) read 107.0 nA from VDD and 146.7 nA from VSG, 253.7 nA in all, and 267.7 nA with the reference left on, against 200 nA (``idd --corner fast``, core extracted). HOLD was high all through power-down, so the clamps of both OTAs and of kb_otr tied N1, N2 and OUT to VSG while the OTA and transconductor supplies were cut, and VSG fed the unpowered blocks through the clamped nodes and leaked to VSS through their mirrors and cascodes.

- A first version opened the sources of the OTAs' and the transconductor's NMOS copies in power-down, with matching switches that are always on under the diodes. On the design before the centred outputs it read 84.6 nA from VDD and -2.2 nA from VSG at fast, but it puts a switch in series with every mirror device of the drawn core, each with its own drop to match, so it was not kept.
- Kept: HOLDB is a NAND of the timer's Schmitt output and PDXB in kb_bias, so HOLD is low in power-down and rises as PD falls, and the timer ends it as before. The clamps are open in power-down and close at the release, when the supplies come back. The model's HOLD follows (high from PD's fall until the timer ends). The fast corner then reads 127.4 nA from VDD and 2.3 nA from VSG, 129.6 nA in all, and 143.5 nA with the reference on (``idd``, core extracted); tt and slow read 3.1 and 0.8 nA.

N1, N2 and OUT are no longer driven in power-down and drift towards VSS. A copy of the wake bench with 39.5 us of power-down found OUT 363, 216 and 432 mV under VSG at tt, slow and fast at the release, the clamps back at VSG within 0.3 us, and the wake time 2.46, 3.11 and 1.98 us, as with 2.5 us of power-down.

Trim search in Gray order
-------------------------

With the redrawn core, the tester's mismatch sample 2 at tt and the op deck at ss, -20 C lost an operating point in the trim search: gmin stepping and source stepping failed at the step from code 7 to code 8, which flips all four trim bits and moves both OTAs' bias by 30% at once. The search now visits the codes in Gray order, so each operating point starts from one a single bit away, and the same sample's netlist then ran with no failure. Each code is printed with its f0 (``trim_search: CODE F0``), and the model bench reads those lines.

Power-up with PD low
--------------------

The wake timer's charge current comes from the bias, so with PD held low during a 20 us supply ramp HOLD fell once the bias started, near 0.56 V. The power-up bench (``powerup``, 0.5 uA in) read 21.2 us from VDD reaching 1.14 V to OUT within 1% (tt, core extracted). Every version below adds a condition that holds the timer's capacitor at zero.

- A branch of a PMOS copy of PG, rhigh and an NMOS diode, compared with a smaller copy of PG. It never tripped. PG starves behind the timer's cascode at a low supply, so the branch's current, and with it the threshold, falls with the supply it should measure.
- A PMOS diode, a PTAT drop on rhigh and a sink copy of NGATE, compared with a three-quarter copy (SUPOK). HOLD then fell at 0.81, 0.88 and 0.69 V of VDD at tt, slow and fast, and power-up read 5.6, 2.1 and 12.2 us. With rppd for the drop (it spreads less than rhigh and its temperature coefficient is small) the thresholds moved to 0.87, 0.90 and 0.84 V, and power-up read 5.9, 2.1 and 9.3 us.
- OUT then still crept by 0.35 to 0.6 mV for 20 us after the ramp. While VDD rises, the follower's gate filter (2.7 Mohm, 3 pF) lags the replica by a few millivolts, and the lag then leaks out through the sensor's 10 pF. Tying rhigh's body to VDD made it worse (8.0 and 10.9 us), so the lag is not the resistor's own capacitance. HOLD must not fall before the ramp ends.
- A ramp detector: 2.9 pF from VDD into an NMOS diode, whose copy is compared with a ninth of the level branch (SLWB), and a NAND of SUPOK and SLWB drives the timer's reset. The first version took the comparison current and a standing current for the diode from PG, and the operating points at ss then needed source stepping 38 times in one ac run and failed three times. Without any standing current the diode node floats in DC and the wake deck's operating point failed at tt. Both currents now come from the level branch's diode, 0.1 uA and 14 nA. On the schematic core power-up then read 4.2, 4.1 and 5.2 us.
- With the redrawn core the op deck at ss, -20 C failed its operating points in the trim search twice. Run directly on that deck's netlist, the circuit without the detector needed source stepping 6 times and failed none, with the detector 12 times and failed twice, with the rppd of the level branch replaced by an ideal resistor twice and failed none, and with it split in eight, replaced by rhigh or by an NMOS diode it still failed. Only the branch without any resistor converged as well as the circuit without the detector (source stepping 4 times, no failure), and the level comparator helps too (28 steps and 6 failures without it). So the level branch is now the PMOS diode on its sink alone, and its threshold falls to about 0.6 V. The ramp condition keeps HOLD until the ramp ends, which is what the power-up bench needs, but a supply that rises slower than about 30 mV/us can see HOLD fall once it passes 0.6 V.

- The first full sign-off run of that version on the redrawn core lost operating points in the trim search of mismatch samples (ac, dc and tester at tt, tester at slow and fast) and in the window sweep at fast and slow (VSG 0.76 to 0.79 V at fast, -20 C). Run directly on two of those netlists (the ac sample and the window sweep at fast, -20 C), the same core with the old kb_bias converged in both. A nodeset on the comparators' outputs saved the ac sample but not the window sweep, and a reltol of 1e-3 saved neither. The comparators and the NAND tie HOLD, and with it the clamps on every filter node, to high-gain nodes whose level in an intermediate Newton step is arbitrary, so one wrong guess moves the whole core.
- A ramp copy without comparators: twice the ramp current drains the timer's capacitor directly, against its 0.23 uA charge current, with a 15 nA standing current in the ramp diode. The window sweep then converged with 2 gmin failures instead of 68 to 136, but the ac sample and the wake deck at tt and slow still lost operating points, and power-up read 5.9, 6.3 and 6.7 us at tt, slow and fast, because the ramp current decays only as C n UT / t after the ramp ends.

kb_bias is therefore built as before, with no supply condition on the timer, and the row ``powerup`` stays out of reach with the three attempts above (``out_of_reach`` in ``signoff/kaybiq.toml``). The datasheet asks for PD high until VDD is in range. A detector that keeps every operating point solvable needs its decision outside the DC solution, for example a latch set by PD and reset by a level detector whose threshold has hysteresis, with the benches giving it a defined state; we did not build it.

Tester error at the crossings of the passives
---------------------------------------------

With the centred outputs the tester read 11.8% at ss, bcs passives, 1.14 V, 27 C and 12.3% at -20 C against 8%, and 7.1% at ff, wcs, 1.32 V, 27 C, with the constant 0.3352 (``signoff sim`` of the tester bench, core extracted, on 297fab9). Over tt, slow, fast, fast at 1.14 V and those three crossings the step's constant (f0 times the rise) spread from 0.300 to 0.361, 20.8%, which no single constant brings within 8% of every part.

A zero-volt source in series with the follower's output switch, in copies of the extracted netlist, split each response into the follower's current transfer and the core's transfer from N1's current to OUT. With one half replaced by tt's, the follower alone spread the AC constant from 0.339 to 0.373 (10%), the core from 0.341 to 0.366 (7.5%), and the ratio of the step's constant to the AC constant ran from 0.904 (ss, bcs, -20 C) to 0.941 (ff, wcs). The runs at ss, bcs and ff, wcs with one kit corner set back to typical put most of each part on the MIM corner: the follower's compensation zero (47 kohm and 2.4 pF, 1.41 MHz) sat at f0 and moved 20% with the resistor and capacitor corners, and bcs capacitors trim to a low code, so the fixed 0.25 uA step took OTA2 further from its resting imbalance. The model bench's block runs on the same sources gave gm1m / gm1p of 1.007, 1.020 and 1.034 at ss with bcs, tt and ff with wcs, which moves the core's Q by 3%.

- Side B of each OTA at side A's density (side B's NMOS mirror widths times 0.4, its PMOS turnaround and output source times 0.6, in copies of the extracted netlist): the spread fell from 20.8% to 20.1%, and the tester read 7.6% at ss, bcs and 10.4% at ff, wcs. It moved the core's constant up by about 2% at every corner and its spread only from 7.4% to 6.9%, so side B's poles are not what spreads the constant. Not kept.
- The follower's compensation capacitor at 1.2 pF (zero near 2.8 MHz): the follower's share of the spread fell to 4% and the whole to 13.3%, but the codes fell by three (tt 5, fast 2), and the step's ratio then spread 6% (0.872 to 0.926), because the lower codes leave less bias for the same step. The follower's margin became 54.5 to 56.2 degrees at tt, slow and fast (``cfloop``, schematic) and 49.9 to 51.0 at ss, bcs from -20 C to 85 C.
- Built: that capacitor, C1 and C2 units of 0.76 pF (codes 8, 13 and 4 at tt, slow and fast again), and a test current that follows the trim, IBF2/8.6 from a trimmed copy of IBF2 and a PMOS divider in kb_bias. The step's constant then spreads from 0.301 to 0.326 over the seven cases (8.0%; ``signoff sim`` of the tester bench at each, core extracted), and with the constant 0.3164 the tester reads at most 5.0% there (ss, bcs) and within 3.2% at the other crossings of ``make crossings``.

Three versions of the test copy failed on the way. Single long devices for the eighth (0.4 um by 64 um units) carried 0.100 to 0.178 of IBF2 over tt, ss and ff at -20 C to 85 C (kb_bias alone at code 8), because a long channel's threshold differs from the 4 um fingers'. Stacks of four 4 um fingers, a quarter finger per unit, carried 0.110 to 0.121 over the same corners and codes 0, 8 and 15, but with each segment's switch under its stack the tester's transient operating point at tt failed ("timestep too small"), because an open segment's inner nodes float. With the switches above the stacks that deck converged, yet the first sign-off run of that version lost the first operating point of the tester's mismatch sample 8 at slow, which the old kb_bias solved on the same netlist. The copy is now a trimmed copy of IBF2, segment for segment, divided by a PMOS mirror of 8 units to one unit drawn 7% narrow. It costs about 2.3 uA at code 8, carries 0.112 to 0.123 of IBF2 over the corners and codes above, and the deck of that sample converged with it.

Tester error under mismatch
---------------------------

The sign-off run of 43a8574 (core extracted) failed ``tester_f0_mismatch`` with 9.17% at tt and ``tester_f0_mismatch_corners`` with 10.29% at slow, both on mismatch sample 6; the nominal errors were 1.04% and 2.44%. An unfinished clean-clone run of 035aac3, the same circuit, gave the same figures, and its tester netlists serve the runs below. That run's ten samples at tt spread from 0.23% to 9.17%, where the run of 7e2a317 on the same circuit had read at most 4.59%: widening the capacitor array's pitch changed the order of the extracted devices, and with it which device takes which draw, so the earlier pass was one draw of a wide spread.

Cause. The error follows the gain at the -90 degree point over the samples (0.712 to 0.741 at tt), and each percent of it moves the rise by about two, twice the ideal biquad's share, because of the phase outside the biquad. With every draw of sample 6 negated (a copy of the kit's mismatch library with each draw times -1) the gain read 0.678 and the error -7.88%, so the error is linear in the draws. Negating one device's draws at a time (AC at code 8, tt, dark) put 2.7 of the 4.2% in that sample's gain on the OTAs' NMOS mirrors (OTA1's XNMP alone 1.3%), 0.8% on the OTAs' PMOS bias copies, 0.5% on the follower and 0.4% on the bias (kb_bias and the follower's diode on IBC). Q rests on OTA1's damping output against the geometric mean of the two forward outputs, so each small copy's error enters whole.

- Larger NMOS mirrors (1.41 and 2 times their width and length) narrowed the samples' error, but lowered the mirror poles, and the error over the corners widened by as much (``runs/attempts/tester_mismatch_1.md``). Not kept.
- Smaller NMOS mirrors (0.8 times) raised the poles and narrowed the corners, and the samples' error stayed as it was (``runs/attempts/tester_mismatch_3.md``). Not kept.
- Built: the OTAs' PMOS bias copies (XPB1, XPB2, XTA1 to XTB3, XPC) at 3 um by 4 um, four times the area, since their nodes carry no signal. On the old draw sample 6 then read 8.41% at tt and 9.68% at slow, and the nominal corners moved by less than 0.2% (``runs/attempts/tester_mismatch_2.md``). The AC constant at tt became 0.3407, and the tester's constant 0.3407 x 0.9268 = 0.3158 (``make records``). The redrawn core gives the samples new draws; they read at most 5.59% at tt, 7.05% at slow and 3.77% at fast, against 0.96%, 2.43% and 0.40% nominal (``.ci/run`` on a clean clone of 0c03558, core extracted).

Forty draws at slow, where the nominal error is highest (``signoff sim signoff/kaybiq.toml tester --corner slow --samples 40``, core extracted, on 0c03558), read -4.61% to 7.05%, a mean of 1.61% and one sigma of 2.74%, none over 8%. At that spread about one set of ten draws in ten would hold a sample over 8% at slow. Margin for every draw needs Q that does not rest on the copy ratios of small mirrors, for example larger mirrors at the same poles with more current and larger capacitors, a change of architecture and of the supply budget.

Layout of the core
==================

The core was redrawn for matching, guard rings and area (DR37 to DR40). The follower, OTA1 and the OTA supply switch stand below one core channel, and the capacitor array and OTA2, upside down, stand above it, so every block's ports face the channel. The figures below come from ``make layout`` and the run ``signoff run signoff/kb_core.toml`` on the drawn core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Redrawn
     - Source
   * - Core area
     - 131,700 um2
     - 73,585 um2 (about 251 x 293 um, final sizes)
     - ``kb_core.area_um2``
   * - N1-N2 coupling
     - 70.3 fF
     - 0.4 fF
     - Magic extraction printed by ``make layout``
   * - Least distance from a pair gate to its well edge
     - 0.65 um
     - 2.31 um
     - measured on ``build/layout/kb_core.gds`` before the pair became 2:1; the wells keep the same margins (``pair_margin`` in ``layout/kb_core.tcl``)
   * - Farthest N+ from a substrate tie (LU.b)
     - 17.1 um
     - 17.1 um
     - ``make rules``

Each OTA input pair is a cross-quad of four wells, the two of each side alike, each with a tap at both ends and a dummy on either side of its fingers: two of XMA's four, one of XMB's two. The NMOS mirror row is mirrored about the centre finger of XNMTB with the sides swapped, so the turnaround copies XNMTA (two fingers) and XNMTB (three) share the row's centroid, and XNMP and XNMM, single fingers, sit beside their diodes. The PMOS turnaround row is a sequence and its reverse with the sides swapped about a centre dummy, so in finger order XPOM stands at the centroid of XPTA and XPOP at that of XPTB; their unequal widths move them off it by a few microns.

The follower and each OTA sit in a P+ ring with its own Metal3 strap to the VSS pin. The capacitors' bottom plates have a strap of their own, and the sources share a 2 um VSS track. The PMOS rows of each block sit in one VDD well inside an N+ ring. The follower's gate-filter and compensation capacitors stand over its resistor bank, whose VDD bottom plates shield the resistors from the top plates.

C1 fills the centre column of a 5 x 4 array of 0.76 pF units and C2 the two columns on either side. The units of a column are joined on TopMetal1, and a VSS shield on TopMetal1 runs in every gap between columns. Each feed starts at its column's end unit and leaves over the dummy ring only. The dummy ring is a 4 um MIM strip at the units' own spacing, with its top plate on VSS.

Ring feed on a track's via
--------------------------

The first redraw failed DRC on V3.b in the follower. The well ring's feed was taken from the middle of its left side, and its via stack on the VDD spine landed 0.19 um from the via of a VDD channel track at nearly the same height. Every ring is now fed at its lower left corner, which stays clear of the channel tracks.

Capacitors stacked over the bank
--------------------------------

The same run failed TM1.b. The lower capacitor's top-plate tap, on TopMetal1, came 1.6 um from the upper capacitor's plate, because the gap between the two capacitors was 4 um. The gap is now 4.5 um.

Capacitor array pitch
---------------------

With the units grown from 0.68 to 0.76 pF the array kept its pitch, and the kit's DRC in the sign-off run of 7e2a317 found 48 TopMetal1 spaces under 1.64 um (TM1.b) between the columns' straps and shields; the project's own layout rules do not cover TopMetal1 spacing. The pitch now grows with the unit side (27.14 by 25.14 um), and DRC and LVS pass with the core's bounding box unchanged.

Coupling through the OTA outputs
--------------------------------

With the array's columns shielded, the extracted N1-N2 coupling was still 25.9 fF. In OTA1 the outputs OUTP (N2) and OUTM (N1) ran on neighbouring tracks in two channels and on neighbouring spines, and in OTA2 the input INP (N2) lay next to OUTM (N1) in the spine field. OUTM is now placed apart from OUTP and INP in both channels and in the spine order, which brings the coupling to 1.0 fF.

Benches without the model
-------------------------

``signoff sim signoff/kaybiq.toml ac`` stopped on every run with "spice.osdi: there is no file build/model/kaybiq.osdi" in a tree where only ``make layout`` had run, because the configuration hands the model to every bench. ``make model`` must run before any bench of that configuration.
