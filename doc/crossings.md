# Range crossings

Written by `make crossings` (`signoff run sweeps/crossings.toml --only spec`), on the extracted leaves.
Verdict: `SIGNOFF PARTIAL crossings (not signed off): 1 passed; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-mode S21, least over 2.40-2.48 GHz | at least 10 | 13.919 | dB | ss_cold_bcs | 13.919 | 15.206 | met |
| low-mode S21, least over 2.40-2.48 GHz | at least 6 | 8.8462 | dB | ss_cold_bcs | 8.8462 | 10.634 | met |
| S11, greatest over 2.40-2.48 GHz, each mode | at most -8 | -12.322 | dB | ss_cold_bcs | -18.867 | -12.322 | met |
| high-mode noise figure at 2.44 GHz | at most 4 | 1.7231 | dB | ff_hot_wcs_low | 1.2843 | 1.7231 | met |
| least mu, differential and common-mode two-ports, each mode | at least 1 | 1.0003 |  | tt | 1.0003 | 1.0026 | met |
| bias start-up, from power-down and from a supply ramp | at most 300 | 66.326 | ns | ss_hot_bcs | -7.9592 | 66.326 | met |
| bias path supply current in power-down | at most 2 | 0.11923 | uA | ff_hot_wcs_low | 8.1799e-05 | 0.11923 | met |
| fast-charge switch on-resistance | at most 1000 | 537.38 | ohm | ss_cold_bcs | 40.784 | 537.38 | met |
