# tester_f0_mismatch, attempt 2: larger PMOS bias copies in the OTAs alone (built)

Change: in copies of the extracted netlists, each OTA's PMOS bias copies (XPB1, XPB2, XTA1-3, XTB1-3, XPC) at twice their width and length, four times the area. Their nodes carry no signal, so no pole moves; they gave 0.8% of the 4.2% in the gain at f0 of mismatch sample 6 (tester_mismatch_1.md).

Run: as in attempt 1 (the same netlists, edited, ngspice, constant 0.3164).

Result: tt +1.13%, slow +2.60%, fast -0.24%, ss with bcs at 1.14 V +5.41%, ff with wcs at 1.32 V -3.63%, all within 0.2% of the built design; sample 6 read 8.41% at tt, 9.68% at slow and 7.59% at fast (built: 9.17%, 10.29% and 8.52%). The NMOS mirrors' share stays, so on this draw the rows still fail. Built, since it costs no pole: the drawn core's new extraction gives the mismatch samples new draws, and those read at most 5.59% at tt, 7.05% at slow and 3.77% at fast with the constant 0.3158 (`.ci/run` on a clean clone of 0c03558, core extracted). A spread of about 3% (one sigma) stays, so another draw can fail the rows.
