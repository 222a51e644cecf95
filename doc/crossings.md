# Range crossings

Written by `make crossings` (`signoff run sweeps/crossings.toml --only spec`) on commit 0e8b2fb, on the extracted die, and the leaves for the bias start-up and the switch.
Verdict: `SIGNOFF PARTIAL crossings (not signed off): 1 passed; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-mode S21, least over 2.40-2.48 GHz | at least 10 | 13.122 | dB | ss_cold_bcs | 13.122 | 14.498 | met |
| low-mode S21, least over 2.40-2.48 GHz | at least 6 | 8.0127 | dB | ss_cold_bcs | 8.0127 | 9.7938 | met |
| S11, greatest over 2.40-2.48 GHz, each mode | at most -8 | -9.8951 | dB | ss_cold_bcs | -15.266 | -9.8951 | met |
| high-mode noise figure at 2.44 GHz | at most 4 | 1.9897 | dB | ff_hot_wcs_low | 1.3064 | 1.9897 | met |
| least mu, differential and common-mode two-ports, each mode | at least 1 | 1.0009 |  | ss_cold_bcs | 1.0009 | 1.0029 | met |
| bias start-up, from power-down and from a supply ramp | at most 300 | 82.719 | ns | ff_cold_wcs | -12.459 | 82.719 | met |
| bias path supply current in power-down | at most 2 | 0.23041 | uA | ff_hot_wcs_low | 0.00029961 | 0.23041 | met |
| fast-charge switch on-resistance | at most 1000 | 328.6 | ohm | ss_cold_bcs | 48.005 | 328.6 | met |
