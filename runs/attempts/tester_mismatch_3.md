# tester_f0_mismatch, attempt 3: smaller OTA NMOS mirrors with larger PMOS bias copies

Change: in copies of the extracted netlists, the OTAs' NMOS mirrors at 0.8 times their width and length (higher poles, 0.64 times the area) and the PMOS bias copies at twice their width and length. Attempt 1 showed that the mirror poles widen the spread over the corners; this tries the other side of that trade.

Run: as in attempt 1 (the same netlists, edited, ngspice, constant 0.3164).

Result: tt -2.96%, slow -0.67%, fast -4.94%, ss with bcs at 1.14 V +0.87%, ff with wcs at 1.32 V -6.49%; sample 6 read +5.10% at tt and +7.33% at slow. Against tt's error the corners span -3.6% to +3.9% (built: -3.8% to +4.1%), but sample 6 lies +8.3% above tt and +8.0% above slow, as in the built design. The higher poles cut how far each percent of Q moves the rise about as much as the smaller mirrors add to Q's spread. Not kept.

The three attempts trade the same thing: mirror area buys a narrower Q against mismatch, and the same area lowers the mirror poles, which spreads the rise over the corners. Meeting 8% for every part with margin needs Q that does not rest on copy ratios of small mirrors, for example more current through larger mirrors at the same poles with larger capacitors, which is a change of architecture and of the supply budget.
