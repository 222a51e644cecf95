# Review table: the plan's findings R1–R10

Each finding of the design review of the plan, with the test or bench figure that covers it and its result.
Figures are from the schematic on the kit's models, from the `signoff sim` run named (one bench at one
corner); the whole sign-off (`signoff run signoff/lna.toml`) repeats them at every corner.

| finding | test or figure | result |
|---|---|---|
| R1 replica ratio per side | `current` p_high_mw at tt (`signoff sim signoff/lna.toml current --corner tt`); fault `tests/faults/replica_w32.patch` on row power_high | 7.30 mW at tt (limit 10); the fault's result is in the sign-off's faults check. The plan's fault, a replica at W_M1a/8, halves the core current rather than doubling it (a wider replica at the same current gives a lower VB), so it cannot fail power_high; the planted slip is the replica at W_M1a/32 (its width typed as the finger count), which doubles it (docs/notes.md) |
| R2 sizing with Cin and both modes | `tests/test_acm.py` (two-mode case); `sparam` s11_db, one line per mode | the script's two-mode case passes; S11 −22.6 dB (high) and −14.5 dB (low) at tt, greatest in 2.40–2.48 GHz |
| R3 the model's gain with the real Zin | row model_s21 | not built yet (the model is a later part): on the pending list |
| R4 S11 plane and NF formula | `rfcheck` known answers (`signoff sim signoff/lna.toml rfcheck --corner ss_hot`), rows ka_r100_s11, ka_pad_s21, ka_pad_nf | 100 Ω device: S11 −240 dB (the formula's floor); 3 dB pad: S21 −3.000 dB, NF 3.000 dB at tt, ss_hot and ff_cold. Two failures of the formula were found and fixed on the way (docs/notes.md) |
| R5 power-down current with the clocked sequencer | `current` i_pd_ua, the sequencer as its synthesised kit-cell netlist on VDD, CLK running | 0.021 µA at tt, 0.79 µA at ff_hot (limit 2); the sequencer alone leaks 0.32 µA at ff_hot (gate netlist, static CLK), over the plan's 0.2 µA share of the budget |
| R6 hold counted from the bias | `wake` wake_ns, one line per mode and EN phase, with READY judged against the gain; RTL smoke bench (`make test-rtl`) | with the default CNT = 2: 155.5–157.5 ns at each of the five corners, both modes and both EN phases (`signoff sim signoff/lna.toml wake --corner C --at cnt=2`), READY 22–30 ns after the gain is within 1 dB; CNT = 1 fails at ss_cold (READY before the gain). The RTL holds FC until BIAS_OK is synchronised and then max(CNT,1) cycles, and raises READY one cycle after FC falls (smoke bench: 219 passed, 0 failed) |
| R7 start-up from the zero-current state | `startup` time_ns from the forced power-down state and from a supply ramp; fault `tests/faults/startup_open.patch` | 17.3 ns at tt, 85.3 ns at ss_cold, 50.0 ns at ff_hot (limit 300); the replica current is judged against its 200 µA design value |
| R8 small-signal benches with FC defined | `sparam` prints fc_v and gate_vb_mv at the operating point | fc_v = 0, gate_vb_mv = −0.001 mV at tt (both modes) |
| R9 MODE through the sequencer | RTL smoke bench: MODE changes in every cycle of a hold and after READY; a monitor fails on any MODE_Q change while READY = 1; `wake` mode_ns (own row mode_change): MODE changed twice while READY = 1 on the whole circuit | smoke bench passes (`make test-rtl`); mode_ns 161.5 ns (to low) and 167.8 ns (to high) at tt (`signoff sim signoff/lna.toml wake --corner tt`), READY 29.3 and 29.5 ns after the gain is within 1 dB; the logic's self-checking bench with a stopped clock is a later part (pending) |
| R10 fast-charge switch at ss_cold | `ron` ron_ohm (row fc_ron, project's own); `wake` at ss_cold | 575 Ω at ss_cold, 78 Ω at tt (limit 1000); the NMOS carries more than the PMOS at ss_cold because VB there is 0.54–0.59 V, not 0.63 V |
