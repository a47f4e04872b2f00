# tester_f0_mismatch, attempt 1: larger OTA NMOS mirrors and PMOS bias copies

Cause found first. In the sign-off run of 43a8574 (core extracted) mismatch sample 6 read 9.17% at tt and 10.29% at slow against 1.04% and 2.44% nominal. Its gain at the -90 degree point was 0.741 against 0.712 nominal, and the error follows that gain over the ten samples (0.712 to 0.741 at tt). Run again with every draw of that sample negated (a copy of the kit's mismatch library with each draw times -1) the gain read 0.678 and the error -7.88%, so the error is linear in the draws. Negating the draws of one device at a time (AC at code 8, tt, dark) put 2.7 of the 4.2% in the gain on the OTAs' NMOS mirrors (OTA1's XNMP 1.3%, OTA2's XNMB 0.7%, XNMTA 0.5%), 0.8% on the OTAs' PMOS bias copies, 0.5% on the follower and 0.4% on the bias (kb_bias and the follower's diode on IBC). Q is set by OTA1's damping output against the geometric mean of the two forward outputs, so each copy's error enters whole.

Change: in copies of the extracted netlists, the OTAs' NMOS mirrors (XNMA, XNMB, XNMTA, XNMTB, XNMP, XNMM) and PMOS bias copies (XPB1, XPB2, XTA1-3, XTB1-3, XPC) at 1.41 and at 2 times their width and length (two and four times the area, the same W/L).

Run: the tester bench's netlists of the sign-off run of 035aac3 (tt, slow, fast, fast at 1.14 V, sample 6 at tt and slow) and of kaybiq_crossings in the sign-off run of 7e2a317 (ss with bcs passives at 1.14 V, 27 C; ff with wcs passives at 1.32 V, 27 C; the same circuit with the capacitor array at its earlier pitch), edited and run with ngspice, constant 0.3164.

Result, each error taken against tt's so that it holds for a constant taken again from the changed design:

| case | built | 1.41 times | 2 times |
|---|---|---|---|
| tt (error with 0.3164) | +1.04% | +11.72% | +34.34% |
| ss, bcs, 1.14 V | +4.1% | +5.6% | +7.2% |
| ff, wcs, 1.32 V | -3.8% | -5.8% | -6.7% |
| sample 6 at tt | +8.0% | +6.3% | +4.2% |
| sample 6 at slow, against slow | +7.7% | +6.7% | +4.9% |

The larger mirrors cut the samples' error, but their poles fall with the area, the step rises faster against the AC response (the AC constant fell from 0.341 to 0.311 and 0.262 at tt) and the corners spread by as much as the samples gain. For the best constant the worst case stays between 6 and 7% on either side for ten samples whose spread is about 3.5% (one sigma), so a redraw fails the row often. Not kept.
