# Mismatch, 100 fixed-seed samples

Written by `make mc` on commit da13ef8, on the extracted die. Each row's sigma and least and greatest
sample come from sweeps/mcstats.py; currents and power are taken at the operating point of the sparam bench.

## Merged fingers, tt

`signoff run sweeps/mc.toml --only spec`, verdict: `SIGNOFF PARTIAL mc (not signed off): 1 passed; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults`

| row | samples | least | greatest | mean | sigma | limit | missed |
|---|---|---|---|---|---|---|---|
| s21_high (dB) | 100 | 13.69 | 14.21 | 14.02 | 0.112 | at least 10.0 | 0 |
| s21_low (dB) | 100 | 8.446 | 9.548 | 9.119 | 0.217 | at least 6.0 | 0 |
| s11 (dB) | 200 | -13.86 | -9.998 | -11.89 | 1.56 | at most -8.0 | 0 |
| mode_ratio | 100 | 0.3419 | 0.3609 | 0.3526 | 0.00369 | 0.3 to 0.37 | 0 |
| core_high (mA) | 100 | 5.807 | 6.76 | 6.362 | 0.198 | at least 0.0 | 0 |
| power_high_dc0 (mW) | 100 | 8.191 | 9.473 | 8.938 | 0.27 | at most 10.0 | 0 |

## Finger by finger, ss_cold (power at tt)

`signoff run sweeps/mc_fingers.toml --only spec`, verdict: `SIGNOFF FAIL mc_fingers (not signed off): 0 passed; failed: spec; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults`

| row | samples | least | greatest | mean | sigma | limit | missed |
|---|---|---|---|---|---|---|---|
| s21_high (dB) | 100 | 11.54 | 12.36 | 12.05 | 0.14 | at least 10.0 | 0 |
| s21_low (dB) | 100 | 5.727 | 7.048 | 6.546 | 0.235 | at least 6.0 | 2 |
| s11 (dB) | 200 | -9.781 | -9.242 | -9.492 | 0.179 | at most -8.0 | 0 |
| core_high (mA) | 100 | 3.557 | 4.272 | 3.991 | 0.126 | at least 0.0 | 0 |
| core_low (mA) | 100 | 1.139 | 1.436 | 1.314 | 0.0545 | at least 0.0 | 0 |
| power_high_dc0 (mW) | 100 | 8.289 | 9.406 | 8.963 | 0.2 | at most 10.0 | 0 |
