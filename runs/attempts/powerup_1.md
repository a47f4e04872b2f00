# powerup, attempt 1: level branch copied from PG

Change: kb_bias held the wake timer's capacitor at zero through an NMOS whose gate was the output of a current comparator. The branch was a PMOS copy of the timer's PG (four units of XPDIO), rhigh of 435 kohm and an NMOS diode; the comparator set a copy of the branch current against half a copy of PG.

Run: `signoff sim signoff/kaybiq.toml powerup --corner tt --schematic` on a scratch copy of the sources with the core's schematic and its estimated wire loads.

Result: HOLD never fell. PG starves behind the timer's cascode while the supply is low, so the branch current, and with it the threshold, falls with the supply it should measure, and the branch was never short of current. V(OUT) - V(VSG) ended at 0.14 mV against 25 mV, and the post step failed the record on its final level. No settling figure.
