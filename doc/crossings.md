# Range crossings

Written by `make crossings` (`signoff run sweeps/crossings.toml --only spec`), on the extracted leaves.
Verdict: `SIGNOFF FAIL crossings (not signed off): 0 passed; failed: spec; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-mode S21, least over 2.40-2.48 GHz | at least 10 | 10.521 | dB | ff_cold_wcs | 10.521 | 13.421 | met |
| low-mode S21, least over 2.40-2.48 GHz | at least 6 | 5.2407 | dB | ff_cold_wcs | 5.2407 | 8.9372 | missed |
| S11, greatest over 2.40-2.48 GHz, each mode | at most -8 | -7.4912 | dB | ff_cold_wcs | -8.4883 | -7.4912 | missed |
| high-mode noise figure at 2.44 GHz | at most 4 | 2.1187 | dB | ff_hot_wcs_low | 1.5912 | 2.1187 | met |
| least mu, differential and common-mode two-ports, each mode | at least 1 | 1.0003 |  | tt | 1.0003 | 1.0026 | met |
| bias start-up, from power-down and from a supply ramp | at most 300 | 66.628 | ns | ss_hot_bcs | -10.91 | 66.628 | met |
| bias path supply current in power-down | at most 2 | 0.11922 | uA | ff_hot_wcs_low | 8.1792e-05 | 0.11922 | met |
| fast-charge switch on-resistance | at most 1000 | 537.38 | ohm | ss_cold_bcs | 40.784 | 537.38 | met |
