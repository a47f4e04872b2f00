# powerup, attempt 2: level detector from NGATE with a PTAT drop

Change: a PMOS diode, a PTAT drop and a sink copy of NGATE in series, compared with a three-quarter copy of NGATE (node SUPOK), held the timer's capacitor at zero while the branch was short of current.

Run: `signoff sim signoff/kaybiq.toml powerup --corner tt,slow,fast --schematic` on a scratch copy, core schematic with its estimated wire loads.

| drop | HOLD falls at VDD (tt / slow / fast) | settle after VDD reaches 1.14 V (tt / slow / fast) |
|---|---|---|
| rhigh, 0.35 V at 0.46 uA | 0.81 / 0.88 / 0.69 V | 5.6 / 2.1 / 12.2 us |
| rppd, 0.45 V at 0.91 uA | 0.87 / 0.90 / 0.84 V | 5.9 / 2.1 / 9.3 us |

Result: missed at fast. While VDD still rises after HOLD falls, the follower's gate filter (2.7 Mohm, 3 pF) lags the replica by a few millivolts, and the lag leaks out through the sensor's 10 pF after the ramp ends, 0.35 to 0.6 mV at OUT over 20 us. Tying rhigh's body to VDD made it worse (8.0 us at tt, 10.9 us at fast).
