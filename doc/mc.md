# Mismatch, 100 samples at tt

Written by `make mc` (`signoff run sweeps/mc.toml --only spec`, then sweeps/mcstats.py), on the extracted leaves.
The mode ratio is taken at the operating point of the sparam bench. Verdict: `SIGNOFF PARTIAL mc (not signed off): 1 passed; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults`

| row | samples | least | greatest | mean | sigma | limit | missed |
|---|---|---|---|---|---|---|---|
| s21_high (dB) | 100 | 13.68 | 14.65 | 14.18 | 0.185 | at least 10.0 | 0 |
| s21_low (dB) | 100 | 8.378 | 10.12 | 9.238 | 0.343 | at least 6.0 | 0 |
| s11 (dB) | 200 | -14.68 | -10.4 | -12.49 | 1.74 | at most -8.0 | 0 |
| mode_ratio | 100 | 0.3242 | 0.3554 | 0.3396 | 0.00604 | 0.3 to 0.37 | 0 |
