# tester_f0_mismatch_corners, attempt 3: OTA PMOS turnarounds at 6 um by 1.5 um

Change: the PMOS turnarounds and output sources at 6 um by 1.5 um a finger, between attempts 1 and 2.

Run: the sign-off run of `make test` on a clean clone of ce41fb0, core extracted, 10 mismatch samples at each corner.

Result: 7.27% at slow and 6.12% at fast, nominal, both under 8%; the samples read 3.2 to 10.3% at slow and 4.6 to 10.5% at fast, and 0.40 to 3.96% at tt. The rise constants were 0.355 at slow and 0.311 at fast. In all three attempts the rise constant spreads about 13% between slow and fast, because the trim sets the OTAs' bias, and with it their mirror poles, lowest at fast and highest at slow, while the follower's phase stays put. The turnaround only moves that spread between the two corners. Meeting 8% under mismatch needs mirror poles that do not follow the trim, which is a change of architecture.

The errors above used the tester's constant of the signed-off design (0.3252). Taken again from this design's typical AC response (0.3315), the error at fast reads 8.17%, over the nominal row. With the OTAs' NMOS mirrors back at 2 um by 2 um, as built, the rise constants are 0.3418, 0.3636 and 0.3226 at tt, slow and fast, and the tester reads 1.14%, -4.99% and 7.29% with the constant 0.3418 (`signoff sim signoff/kaybiq.toml tester --corner tt,slow,fast --samples 0`, core extracted). The 13% spread between slow and fast stays.
