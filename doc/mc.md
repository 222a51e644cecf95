# Mismatch, 100 samples at tt

Written by `make mc` (`signoff run sweeps/mc.toml --only spec`, then sweeps/mcstats.py), on the extracted leaves.
The mode ratio is taken at the operating point of the sparam bench. Verdict: `SIGNOFF PARTIAL mc (not signed off): 1 passed; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults`

| row | samples | least | greatest | mean | sigma | limit | missed |
|---|---|---|---|---|---|---|---|
| s21_high (dB) | 100 | 14.82 | 15.61 | 15.2 | 0.166 | at least 10.0 | 0 |
| s21_low (dB) | 100 | 9.745 | 11.11 | 10.43 | 0.326 | at least 6.0 | 0 |
| s11 (dB) | 200 | -18.25 | -12.55 | -15.29 | 2.36 | at most -8.0 | 0 |
| mode_ratio | 100 | 0.3207 | 0.3506 | 0.3359 | 0.00597 | 0.3 to 0.37 | 0 |
