# Wake-up over CNT, mode and EN phase

Written by `make model-sweep` (`python3 sweeps/model_sweep.py`). The figures come from the model, model/lna_model.sv with model/lna_model_tt.params, run with the sequencer's RTL in Icarus.

The parameter file's first line is `# written by the model bench (python3 model/model_bench.py) at tt from the block runs on the extracted die, in build/sim_model_tt/spec/model/tt`.

EN rises at 32 phases spread evenly over one 32 MHz CLK cycle, for each CNT and mode. The times run from EN's rise to READY's rise and to the last time the model's S21 entered its 1 dB band about the settled value. The column of the least time by which READY follows the gain is negative where READY came first at some phase, and the bench counts each such wake as a failure.

The self-checking bench counted 0 failures in this sweep. READY never rose before the gain was within 1 dB.

| CNT | mode | EN to READY, min (ns) | max (ns) | EN to gain within 1 dB, min (ns) | max (ns) | READY after gain, least (ns) | phases with READY first |
|---|---|---|---|---|---|---|---|
| 0 | high | 203.6 | 233.9 | 173.2 | 203.5 | 30.4 | 0 |
| 0 | low | 192.9 | 223.1 | 162.5 | 192.8 | 30.4 | 0 |
| 1 | high | 203.6 | 233.9 | 173.2 | 203.5 | 30.4 | 0 |
| 1 | low | 192.9 | 223.1 | 162.5 | 192.8 | 30.4 | 0 |
| 2 | high | 203.6 | 233.9 | 173.2 | 203.5 | 30.4 | 0 |
| 2 | low | 192.9 | 223.1 | 162.5 | 192.8 | 30.4 | 0 |
| 3 | high | 203.6 | 233.9 | 173.2 | 203.5 | 30.4 | 0 |
| 3 | low | 192.9 | 223.1 | 162.5 | 192.8 | 30.4 | 0 |
| 4 | high | 203.6 | 233.9 | 173.2 | 203.5 | 30.4 | 0 |
| 4 | low | 192.9 | 223.1 | 162.5 | 192.8 | 30.4 | 0 |
| 5 | high | 234.9 | 265.1 | 204.5 | 234.8 | 30.4 | 0 |
| 5 | low | 224.1 | 254.4 | 193.7 | 224.0 | 30.4 | 0 |
| 6 | high | 266.1 | 296.4 | 235.7 | 266.0 | 30.4 | 0 |
| 6 | low | 255.4 | 285.6 | 225.0 | 255.3 | 30.4 | 0 |
| 7 | high | 297.4 | 327.6 | 267.0 | 297.3 | 30.4 | 0 |
| 7 | low | 286.6 | 316.9 | 256.2 | 286.5 | 30.4 | 0 |
| 8 | high | 328.6 | 358.9 | 298.2 | 328.5 | 30.4 | 0 |
| 8 | low | 317.9 | 348.1 | 287.5 | 317.8 | 30.4 | 0 |
| 9 | high | 359.9 | 390.1 | 329.5 | 359.8 | 30.4 | 0 |
| 9 | low | 349.1 | 379.4 | 318.7 | 349.0 | 30.4 | 0 |
| 10 | high | 391.1 | 421.4 | 360.7 | 391.0 | 30.4 | 0 |
| 10 | low | 380.4 | 410.6 | 350.0 | 380.3 | 30.4 | 0 |
| 11 | high | 422.4 | 452.6 | 392.0 | 422.3 | 30.4 | 0 |
| 11 | low | 411.6 | 441.9 | 381.2 | 411.5 | 30.4 | 0 |
| 12 | high | 453.6 | 483.9 | 423.2 | 453.5 | 30.4 | 0 |
| 12 | low | 442.9 | 473.1 | 412.5 | 442.8 | 30.4 | 0 |
| 13 | high | 484.9 | 515.1 | 454.5 | 484.8 | 30.4 | 0 |
| 13 | low | 474.1 | 504.4 | 443.7 | 474.0 | 30.4 | 0 |
| 14 | high | 516.1 | 546.4 | 485.7 | 516.0 | 30.4 | 0 |
| 14 | low | 505.4 | 535.6 | 475.0 | 505.3 | 30.4 | 0 |
| 15 | high | 547.4 | 577.6 | 517.0 | 547.3 | 30.4 | 0 |
| 15 | low | 536.6 | 566.9 | 506.2 | 536.5 | 30.4 | 0 |
