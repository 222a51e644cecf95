# Range crossings

Written by `make crossings` (`signoff run sweeps/crossings.toml --only spec`), on the extracted die, and the leaves for the bias start-up and the switch.
Verdict: `SIGNOFF PARTIAL crossings (not signed off): 1 passed; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| high-mode S21, least over 2.40-2.48 GHz | at least 10 | 12.868 | dB | ss_cold_bcs | 12.868 | 14.655 | met |
| low-mode S21, least over 2.40-2.48 GHz | at least 6 | 7.7526 | dB | ss_cold_bcs | 7.7526 | 9.8567 | met |
| S11, greatest over 2.40-2.48 GHz, each mode | at most -8 | -9.8415 | dB | ss_cold_bcs | -15.773 | -9.8415 | met |
| high-mode noise figure at 2.44 GHz | at most 4 | 1.962 | dB | ff_hot_wcs_low | 1.3312 | 1.962 | met |
| least mu, differential and common-mode two-ports, each mode | at least 1 | 1.0009 |  | ss_cold_bcs | 1.0009 | 1.0029 | met |
| bias start-up, from power-down and from a supply ramp | at most 300 | 77.623 | ns | ss_hot_bcs | 3.2077 | 77.623 | met |
| bias path supply current in power-down | at most 2 | 0.11933 | uA | ff_hot_wcs_low | 8.1794e-05 | 0.11933 | met |
| fast-charge switch on-resistance | at most 1000 | 376.55 | ohm | ss_cold_bcs | 48.775 | 376.55 | met |
