# tester_f0_mismatch_corners, attempt 2: OTA PMOS turnarounds at 4 um by 1 um

Change: the PMOS turnarounds and output sources back at the signed-off 4 um by 1 um a finger; the other noise changes kept.

Run: `signoff sim signoff/kaybiq.toml tester --corner slow,fast` with the redrawn core extracted, 10 mismatch samples.

Result: 8.52% at slow and 4.35% at fast, nominal, so the nominal row failed at slow instead; the samples at slow read 6.7 to 9.7%. The rise constants were 0.349 at slow and 0.315 at fast. A transconductor with its signed-off mirrors raised the error at fast to 12.5%, so its larger mirrors stayed.
