# Mismatch, 100 samples at tt

Written by `make mc` (`signoff run sweeps/mc.toml --only spec`, then sweeps/mcstats.py), on the extracted die.
The mode ratio is taken at the operating point of the sparam bench. Verdict: `SIGNOFF PARTIAL mc (not signed off): 1 passed; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults`

| row | samples | least | greatest | mean | sigma | limit | missed |
|---|---|---|---|---|---|---|---|
| s21_high (dB) | 100 | 13.65 | 14.61 | 14.15 | 0.183 | at least 10.0 | 0 |
| s21_low (dB) | 100 | 8.363 | 10.11 | 9.223 | 0.344 | at least 6.0 | 0 |
| s11 (dB) | 200 | -14.15 | -10.09 | -12.08 | 1.64 | at most -8.0 | 0 |
| mode_ratio | 100 | 0.3259 | 0.3576 | 0.3414 | 0.00614 | 0.3 to 0.37 | 0 |
