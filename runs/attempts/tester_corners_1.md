# tester_f0_mismatch_corners, attempt 1: OTA PMOS turnarounds at 8 um by 2 um

Change: kb_ota's PMOS turnarounds XPTA, XPTB (three fingers) and output sources XPOP, XPOM at 8 um by 2 um a finger, four times the area of the signed-off design, for the flicker noise of DR29.

Run: `signoff sim signoff/kaybiq.toml tester --corner slow,fast` with the redrawn core extracted.

Result: the tester's error read 5.59% at slow and 8.48% at fast, nominal; the nominal row tester_f0 itself failed at fast. The rise constant from each corner's AC response was 0.349 at slow and 0.304 at fast against 0.3252 at tt. On the schematic core the error at fast was 1.6%, so the drawn diffusion and wiring on the turnaround nodes, on top of the larger gates, moved the pole.
