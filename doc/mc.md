# Mismatch, 100 samples at tt

Written by `make mc` (`signoff run sweeps/mc.toml --only spec`, then sweeps/mcstats.py), on the extracted leaves.
The mode ratio is taken at the operating point of the sparam bench. Verdict: `SIGNOFF PARTIAL mc (not signed off): 1 passed; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults`

| row | samples | least | greatest | mean | sigma | limit | missed |
|---|---|---|---|---|---|---|---|
| s21_high (dB) | 100 | 13.81 | 14.76 | 14.26 | 0.176 | at least 10.0 | 0 |
| s21_low (dB) | 100 | 8.421 | 10.24 | 9.344 | 0.341 | at least 6.0 | 0 |
| s11 (dB) | 200 | -14.91 | -10.14 | -12.58 | 1.87 | at most -8.0 | 0 |
| mode_ratio | 100 | 0.3227 | 0.3502 | 0.3379 | 0.00595 | 0.3 to 0.37 | 0 |
