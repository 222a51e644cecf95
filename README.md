# Cerulean-wake

A 2.4 GHz differential low-noise amplifier macro on IHP SG13G2 (1.2 V devices) for a duty-cycled IEEE
802.15.4 receiver. It has a high-sensitivity and a low-power mode (one third of the high-mode current), and
a gate-bias network that a sequencer fast-charges, so that the amplifier is ready from power-down well inside
500 ns. The core is sized in moderate inversion with the ACM all-region model (`sizing/acm.py`); its wake-up
is simulated as a transient of the whole circuit, transistors and sequencer together.

## Block diagram (one side of the pair; the other mirrors it)

```
 PKG_P ─ 1 nH bondwire ─┤RFIN_P├─ Lg ─ Cin ─┬─ G_P ────────────┐                 VDD
 (bench port, 100 Ω                         │                  │                  │
  differential)               fast_charge: Rb (rppd 30 kΩ)  ┌──┴─────────┐     Ld ∥ Rd
                              + switch across Rb  ◄── FC    │ lna_core   ├─ D_P ─ Cd1 ─┬─┤RFOUT_P├─ mixer
                                            │               │ M1 CS      │            Cd2
                                            VB ── VCAS ───► │ M2 cascode │             │
                                            │               └──┬─────────┘            VSS
                                            │                  Ls ─ VSS
 bias_gen: β-multiplier + start-up → PMOS mirror (3 units, 2 off in low mode) → replica M1/16 → VB,
           replica stack M1/16 + M2/16 → VCAS (M1's drain at VB, as the replica's)   ──► BIAS_OK
 power_down: EN = 0 pulls G, VB, VCAS and the reference's gate lines to their off rails
 lna_seq (SystemVerilog): EN MODE CLK CNT[3:0] BIAS_OK ──► FC, MODE_Q, READY
 lna_rf = the four blocks + passives + kit-cell buffers;  lna_top = lna_rf + lna_seq
```

## IP pins (`lna_top`)

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.14–1.26 V, ground; the sequencer shares them |
| RFIN_P, RFIN_N | in | 100 Ω differential RF input; reference plane on the package side of the 1 nH bondwires |
| RFOUT_P, RFOUT_N | out | 100 Ω differential RF output, also the mixer's RF input |
| EN | in | 1 = on; 0 = power-down, at once and asynchronously; also the sequencer's reset and clock gate |
| MODE | in | 1 = high sensitivity, 0 = low power (one third of the high-mode current); applied through the sequencer |
| CLK | in | bench clock, 32 MHz; must run while EN = 1 |
| CNT[3:0] | in | fast-charge hold, in CLK cycles after the bias is up (0 means 1); default 2, the least that keeps READY after the gain at ss_cold |
| READY | out | 1 one CLK cycle after the hold has ended (FC falls) after EN rose or MODE changed: the gain is then within 1 dB. After a MODE change READY stays 1 for up to three CLK cycles before it falls (two synchroniser stages and the load): ignore READY for three CLK cycles after changing MODE, and hold MODE until READY has risen again |

## Results (schematic, kit models, ngspice)

Each figure is from the named `signoff sim` run at the typical corner (tt, 1.20 V, 27 C), on the schematic
(no block is drawn yet). The whole sign-off (`signoff run signoff/lna.toml`) prints every corner; rows not
met at some corner stand in `signoff/pending` with their worst figure.

| figure | limit | tt, schematic | run |
|---|---|---|---|
| high-mode S21, least in 2.40–2.48 GHz | ≥ 10 dB | 14.3 dB | `signoff sim signoff/lna.toml sparam --corner tt` |
| low-mode S21, least in band | ≥ 6 dB | 9.7 dB | same |
| S11, greatest in band (high / low mode) | ≤ −8 dB | −22.6 / −14.5 dB | same |
| high-mode NF at 2.44 GHz | ≤ 4 dB | 1.59 dB | `signoff sim signoff/lna.toml noise --corner tt` |
| high-mode supply power | ≤ 10 mW | 7.30 mW | `signoff sim signoff/lna.toml current --corner tt` |
| mode current ratio | 0.30–0.37 | 0.338 | same |
| power-down current | ≤ 2 µA | 0.021 µA | same |
| least stability factor μ, 0.1–10 GHz | ≥ 1 | 1.003 (at 10 GHz, 1/\|S22\|) | `signoff sim signoff/lna.toml stability --corner tt` |
| bias start-up, from power-down / from a supply ramp | ≤ 300 ns | 13.7 / 17.3 ns | `signoff sim signoff/lna.toml startup --corner tt` |
| high-mode IIP3 (stretch) | ≥ −10 dBm | −0.8 dBm | `signoff sim signoff/lna.toml iip3 --corner tt` |
| wake-up, EN to S21 within 1 dB and READY (CNT = 2, both modes, two EN phases) | ≤ 500 ns | 155.5–157.5 ns | `signoff sim signoff/lna.toml wake --corner tt` |
| MODE change while READY = 1, MODE edge to READY again with S21 within 1 dB (high→low / low→high) | ≤ 500 ns (own row mode_change) | 161.5 / 167.8 ns | same |
| high-mode gain from the wake transient, after READY | ≥ 10 dB | 14.4 dB | same |

Plots (schematic, tt, from the CI run of `signoff run signoff/lna.toml` at commit 363a156, drawn by
`python3 docs/plots.py build/signoff/lna`): `docs/sparams.png`, S21 and S11 of `lna_rf` in both modes from the
stability bench's 0.1–10 GHz sweep (its points are coarse: the in-band figures above come from the `sparam`
bench); `docs/wake.png`, the gain at 2.44 GHz after EN rises for the four wake-ups of the `wake` bench, with
READY dotted.

## Commands

- The main job, the wake-up transient of the whole circuit at tt (transistors with the sequencer's RTL in
  d_cosim): `make wake` (= `make && signoff sim signoff/lna.toml wake --corner tt`).
- The tests: `make test` (pytest, the sequencer's Icarus smoke bench, the d_cosim smoke deck).
- CI (`.ci/run`) runs the test command: `make && make test && signoff run signoff/lna.toml`, then prints
  `signoff/pending`.

## Tools it needs

ngspice 45 with XSPICE d_cosim, Icarus Verilog, Yosys, Python 3 with NumPy and pytest, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool (`signoff help`). `signoff run` ends with one
verdict line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list `signoff/pending`, which CI prints.

## Layout of the repository

`cells/` one block a file · `benches/` ngspice decks and their measurement scripts · `rtl/` the sequencer and
its synthesis · `sizing/` the ACM script · `signoff/` the configuration, the locked limits' copy, the pending
list · `tests/` pytest, the Icarus bench, `tests/cases/` inputs written here, `tests/faults/` planted faults ·
`docs/` notes (design failures), review table · `doc/design_review.rst` cases of the plan's second review.
