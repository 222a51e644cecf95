# Wake-up over CNT, mode and EN phase

Written by `make model-sweep` (`python3 sweeps/model_sweep.py`). The figures come from the model, model/lna_model.sv with model/lna_model_tt.params, run with the sequencer's RTL in Icarus.

The parameter file's first line is `# written by the model bench (python3 model/model_bench.py) at tt from the block runs on the extracted die, in build/sim_model_tt/spec/model/tt`.

EN rises at 32 phases spread evenly over one 32 MHz CLK cycle, for each CNT and mode. The times run from EN's rise to READY's rise and to the last time the model's S21 entered its 1 dB band about the settled value. The column of the least time by which READY follows the gain is negative where READY came first at some phase, and the bench counts each such wake as a failure.

The self-checking bench counted 0 failures in this sweep. READY never rose before the gain was within 1 dB.

| CNT | mode | EN to READY, min (ns) | max (ns) | EN to gain within 1 dB, min (ns) | max (ns) | READY after gain, least (ns) | phases with READY first |
|---|---|---|---|---|---|---|---|
| 0 | high | 203.6 | 233.9 | 173.2 | 203.5 | 30.4 | 0 |
| 0 | low | 199.7 | 230.0 | 169.3 | 199.6 | 30.4 | 0 |
| 1 | high | 203.6 | 233.9 | 173.2 | 203.5 | 30.4 | 0 |
| 1 | low | 199.7 | 230.0 | 169.3 | 199.6 | 30.4 | 0 |
| 2 | high | 203.6 | 233.9 | 173.2 | 203.5 | 30.4 | 0 |
| 2 | low | 199.7 | 230.0 | 169.3 | 199.6 | 30.4 | 0 |
| 3 | high | 203.6 | 233.9 | 173.2 | 203.5 | 30.4 | 0 |
| 3 | low | 199.7 | 230.0 | 169.3 | 199.6 | 30.4 | 0 |
| 4 | high | 203.6 | 233.9 | 173.2 | 203.5 | 30.4 | 0 |
| 4 | low | 199.7 | 230.0 | 169.3 | 199.6 | 30.4 | 0 |
| 5 | high | 234.9 | 265.1 | 204.5 | 234.8 | 30.4 | 0 |
| 5 | low | 231.0 | 261.2 | 200.6 | 230.9 | 30.4 | 0 |
| 6 | high | 266.1 | 296.4 | 235.7 | 266.0 | 30.4 | 0 |
| 6 | low | 262.2 | 292.5 | 231.8 | 262.1 | 30.4 | 0 |
| 7 | high | 297.4 | 327.6 | 267.0 | 297.3 | 30.4 | 0 |
| 7 | low | 293.5 | 323.7 | 263.1 | 293.4 | 30.4 | 0 |
| 8 | high | 328.6 | 358.9 | 298.2 | 328.5 | 30.4 | 0 |
| 8 | low | 324.7 | 355.0 | 294.3 | 324.6 | 30.4 | 0 |
| 9 | high | 359.9 | 390.1 | 329.5 | 359.8 | 30.4 | 0 |
| 9 | low | 356.0 | 386.2 | 325.6 | 355.9 | 30.4 | 0 |
| 10 | high | 391.1 | 421.4 | 360.7 | 391.0 | 30.4 | 0 |
| 10 | low | 387.2 | 417.5 | 356.8 | 387.1 | 30.4 | 0 |
| 11 | high | 422.4 | 452.6 | 392.0 | 422.3 | 30.4 | 0 |
| 11 | low | 418.5 | 448.7 | 388.1 | 418.4 | 30.4 | 0 |
| 12 | high | 453.6 | 483.9 | 423.2 | 453.5 | 30.4 | 0 |
| 12 | low | 449.7 | 480.0 | 419.3 | 449.6 | 30.4 | 0 |
| 13 | high | 484.9 | 515.1 | 454.5 | 484.8 | 30.4 | 0 |
| 13 | low | 481.0 | 511.2 | 450.6 | 480.9 | 30.4 | 0 |
| 14 | high | 516.1 | 546.4 | 485.7 | 516.0 | 30.4 | 0 |
| 14 | low | 512.2 | 542.5 | 481.8 | 512.1 | 30.4 | 0 |
| 15 | high | 547.4 | 577.6 | 517.0 | 547.3 | 30.4 | 0 |
| 15 | low | 543.5 | 573.7 | 513.1 | 543.4 | 30.4 | 0 |
