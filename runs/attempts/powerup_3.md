# powerup, attempt 3: level and ramp detector

Change: the detector of attempt 2 plus a ramp detector: 2.9 pF from VDD into an NMOS diode whose copy was compared with a ninth of the level branch, and a NAND of both comparators driving the timer's reset, so HOLD fell one hold time after the ramp ended. The last form took every comparison current from NGATE and the level branch, and gave the ramp diode a standing current of 14 nA.

Runs and results, 0.5 uA in, settle after VDD reaches 1.14 V (tt / slow / fast):

- schematic core with its estimated wire loads (`signoff sim ... powerup --schematic`): 4.2 / 4.1 / 5.2 us, met;
- redrawn core, extracted, in `make test` on commit a0c397b, which was stopped before its end: 3.76 / 3.64 / 4.79 us, met;
- in that run, operating points of the extracted core failed in the trim search of mismatch samples (ac, dc and tester) and in the window sweep at fast and slow. Run directly on two of those netlists, the core with the kb_bias before the detector converged in both. The comparators tie HOLD, and the clamps on every filter node, to high-gain nodes, so one wrong Newton step moves the whole core;
- a ramp copy without comparators (twice the ramp current drains the timer's capacitor directly): 5.93 / 6.28 / 6.69 us, missed, and the wake deck at tt and slow still lost operating points.

Result: the detector is not built, because a circuit whose operating points fail cannot be signed off. kb_bias has no supply condition on its timer, and the clean-clone run of ce41fb0 (core extracted) reads 21.3 / 11.4 / 18.2 us. The datasheet asks for PD high until VDD is in range.
