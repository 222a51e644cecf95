# Cerulean-wake

A 2.4 GHz differential low-noise amplifier macro on IHP SG13G2 (1.2 V devices) for a duty-cycled IEEE
802.15.4 receiver. It has a high-sensitivity and a low-power mode (one third of the high-mode current), and
a gate-bias network that a sequencer fast-charges, so that the amplifier is ready from power-down well inside
500 ns. The core is sized in moderate inversion with the ACM all-region model (`sizing/acm.py`); its wake-up
is simulated as a transient of the whole circuit, transistors and sequencer together.

## Block diagram (one side of the pair; the other mirrors it)

```
 PKG_P ─ 1 nH bondwire ─┤RFIN_P├─ Lg ─ Cin ─┬─ G_P ─ 3 Ω trunk ─┐              VDD ─ 18 Ω ─ coils' joint
 (bench port, 100 Ω                         │                   │                               │
  differential)               fast_charge: Rb (rppd 30 kΩ)   ┌──┴─────────┐                     Ld
                              + switch across Rb  ◄── FC     │ lna_core   ├─ D_P ─ Cd1 ─┬─┤RFOUT_P├─ mixer
                                            │                │ M1 CS      │            Cd2
                                            VB    VCAS ─ MIM │ M2 cascode │             │
                                            │        18 Ω ─► │            │            VSS
                                            │                └──┬─────────┘
                                            │  Cex (G_P–S_P), 1.3 Ω trunk, Ls ─ S_CM ─ 6 nH tail ─ VSS
 VDD ─ 15 Ω ─ 38.4 pF ─ VSS (damped decoupling, two halves); the package puts 1 nH + 0.2 Ω in VDD and VSS too
 bias_gen: β-multiplier + start-up → PMOS mirror (55 unit fingers, 18 in low mode) → replica M1/8 in
           two segments, each under an M2 copy → VB; replica stack M1/16 + M2/16 → VCAS; each returns to
           S_CM (SCM) through a copy of the source trunk and half of Ls's loss   ──► BIAS_OK
 power_down: EN = 0 pulls G, VB, VCAS and the reference's gate lines to their off rails
 lna_seq (SystemVerilog): EN MODE CLK CNT[3:0] BIAS_OK ──► FC, MODE_Q, READY
 lna_die = the four blocks + passives + kit-cell buffers, drawn;  lna_rf = lna_die + Lg, Ls, Ld, tail
 lna_top = lna_rf + lna_seq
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
| CNT[3:0] | in | fast-charge hold, in CLK cycles after the bias is up; values below 4 count 4, the least that lets VB settle in low mode at ss_cold |
| READY | out | 1 one CLK cycle after the hold has ended (FC falls) after EN rose or MODE changed: the gain is then within 1 dB. Two exceptions: after a MODE change READY stays 1 for up to three CLK cycles before it falls (two synchroniser stages and the load), so ignore READY for three CLK cycles after changing MODE and hold MODE until READY has risen again; and during a supply ramp with EN high READY can rise before the gain is within 1 dB, so hold EN low until the supply is up |

## Results (the extracted die, kit models, ngspice)

Worst figure over the five locked corners, from the clean-clone `.ci/run` of commit 8c227a3, where
`signoff run` ended SIGNOFF PASS for all four configurations. The whole die, `lna_die` (every block but the
inductors), is drawn by `layout/lna_die.py` (doc/layout_lna_die.png) and simulated as signoff extracts it
(Magic, capacitance), with Lg, Ls, Ld and the tail lumped off the die and the core's trunk resistance
estimated at its pins. `signoff/lna.toml` merges the extraction's parallel fingers (`make pex`);
`signoff/lna_fingers.toml` simulates the kit's other netlist form, one device a finger, whose gate
capacitance is 140 fF a side higher. Every row at every corner, the die's pins, the model beside the
transistors and the curves are in the datasheet, doc/datasheet.md.

| figure | limit | merged | finger by finger |
|---|---|---|---|
| high-mode S21, least in 2.40–2.48 GHz | ≥ 10 dB | 13.00 dB (ff_cold) | 12.08 dB (ss_cold) |
| low-mode S21, least in band | ≥ 6 dB | 7.90 dB (ff_cold) | 6.60 dB (ss_cold) |
| low-mode S21, 10 mismatch samples at ss_cold | ≥ 6 dB | | 6.25 dB |
| S11, greatest in band, either mode (die_s11 on both forms) | ≤ −8 dB | −10.04 dB (ff_cold) | −9.01 dB (ff_cold) |
| high-mode NF at 2.44 GHz (.noise) | ≤ 4 dB | 1.98 dB (ss_hot) | 2.30 dB (ss_hot) |
| least μ, both two-ports, 0.1–40 GHz, 0.5, 1 and 2 nH supply bondwires | ≥ 1 | 1.0009 (ff_cold) | 1.0009 (ff_cold) |
| high-mode supply power, inductors' DC resistance at their loss, at zero | ≤ 10 mW at tt | 8.36, 8.96 mW | |
| high-mode power at zero DC resistance, 10 mismatch samples at tt | ≤ 10 mW | 9.23 mW | |
| mode current ratio, corners, 10 mismatch samples, DC resistance at zero | 0.30–0.37 | 0.350–0.359, 0.364, 0.337 at zero | |
| power-down current | ≤ 2 µA | 0.92 µA (ff_hot) | |
| wake-up, EN to S21 within 1 dB and READY | ≤ 500 ns | 220 ns (every corner) | |
| MODE change to READY with the new gain | ≤ 500 ns | 230 ns (every corner) | |
| bias start-up, the core's current within 5% | ≤ 300 ns | 73.5 ns (ss_cold) | 74.6 ns (ff_cold) |
| model S21 against the transistors | ≤ 1 dB | 0.006 dB (ff_hot) | |
| sequencer bench failures, reset unknowns | 0 | 0, 0 (RTL) | |
| routed sequencer: setup, hold slack (5% derate), violations | ≥ 0, ≥ 0, 0 | 23.4 ns, 0.10 ns, 0 | |

The die is 416 × 264 µm (0.110 mm²); DRC finds nothing, LVS matches, its LEF abstract passes signoff's
check, and the planted wiring slip fails LVS (`signoff/lna_die.toml`).

The bias generator is matched for yield. At ss_cold on the finger-by-finger form, 100 fixed-seed mismatch
samples spread the core current by 3.2% (high mode) and 4.1% (low mode) sigma, down from 6.5% and 7.7% with
the first bias, and low-mode S21 by 0.24 dB sigma (`make mc`, doc/mc.md, the extracted die of commit
da13ef8). Two of those 100 samples fall under 6 dB (5.73 dB at worst), while the ten samples of the row
s21_low_fingers_mc all pass. At tt, high-mode power with the inductors' DC resistance at zero is 8.94 mW on
average with 0.27 mW sigma (merged), so a part three sigma high draws 9.75 mW, and the mode ratio spreads
0.0037 sigma between 0.342 and 0.361. The low-mode S21 margin at ss_cold, finger by finger, is 0.6 dB:
the mode ratio's ceiling and the power's bound leave no current to give it more (doc/notes.md).

Outside CI: every range crossing is met (`make crossings`, doc/crossings.md, commit 0e8b2fb), and the model with the
sequencer's RTL never raises READY early over every CNT, mode and EN phase (`make model-sweep`,
doc/model_sweep.md, on the parameters of commit 8c227a3). During a supply ramp with EN tied high, READY
rises 152 ns before the gain is within 1 dB (`make supply-ramp`, doc/supply_ramp.md, extracted leaves,
commit 018973e): hold EN low until the supply is up; this stays on `signoff/pending`. With the sequencer as
the stock flow routed it, high-mode power was 8.59 mW at tt and the power-down current 0.995 µA at ff_hot
(`make current-routed` on commit 018973e, extracted leaves, no wire parasitics in the logic). Neither of
those two runs was repeated on the matched bias.

`.ci/run` on that clean clone took 20.2 min on 8 cores, with the mismatch sweeps running beside it for
its first minutes, and 104.3 CPU-minutes (user and sys), within the 120 that a 2-core machine allows. The
current transient is the largest share: its 20 runs at steps of at most 0.5 ns took about 64 minutes
between them, by their run folders' times. The final clean-clone run, of commit 8d29067 with nothing running
beside it, took 16.3 min and 92.0 CPU-minutes, and ended SIGNOFF PASS for all four configurations.

## Sizing

The core is sized with the ACM all-region model on the kit's lv NMOS parameters at tt
(`sizing/acm_params.txt`). For each inversion level i_f, `python3 sizing/acm.py` finds the M1 width of
least noise figure with Ls = Rs/ωT, Lg at resonance at 2.44 GHz and Cin = 3 pF. It refers the drain
noise to the input through the gate loop, so that the part which the source degeneration returns is
counted: at a lossless match F − 1 = γ·gm·Rs·(ω0/ωT)², a quarter of what the first version of the script
gave. Its tests compare it with that closed form and with ngspice `.noise` of the same network (within
0.1 dB at i_f = 2 and 10). Every figure below is per side and comes from the ACM model, not from a
simulation of the circuit.

| i_f | gm/ID (1/V) | fT (GHz) | W at least NF (µm) | ID (mA) | Ls (nH) | Lg (nH) | NF (dB) |
|---|---|---|---|---|---|---|---|
| 1.10 | 22.7 | 3.8 | 320 | 0.32 | 3.94 | 4.20 | 2.77 |
| 1.98 | 20.3 | 5.9 | 370 | 0.67 | 2.42 | 4.75 | 2.22 |
| 3.18 | 18.2 | 8.2 | 420 | 1.22 | 1.68 | 4.74 | 1.89 |
| 5.10 | 16.0 | 11.1 | 480 | 2.24 | 1.19 | 4.52 | 1.63 |
| 7.27 | 14.3 | 13.9 | 530 | 3.53 | 0.94 | 4.30 | 1.47 |
| 10.37 | 12.7 | 17.2 | 580 | 5.51 | 0.74 | 4.10 | 1.33 |
| 18.71 | 10.2 | 24.2 | 670 | 11.48 | 0.51 | 3.77 | 1.14 |
| 30.00 | 8.4 | 31.6 | 760 | 20.89 | 0.39 | 3.48 | 1.01 |

Each level's own optimum draws a different current, so the script picks the width of least noise figure
at the budget current of 3.2 mA a side: 1.43 dB at W = 360 µm (i_f = 9.7), rounded to 176 fingers of
2 µm (352 µm), the drawn core. Matched in both modes on the script's own network (Ls 1.0 nH, Lg 5.3 nH,
Cin 3 pF), the model gives 1.34 dB in high mode and 1.77 dB in low mode. The extracted die's `.noise`
gives 1.68 dB at tt and 1.98 dB at ss_hot in high mode (`signoff/lna.toml`, merged form, clean-clone
`.ci/run` of commit 8c227a3). The model leaves out the trunks' resistance, the induced gate noise and the
cascode's noise.

## Commands

- `make wake`: the main job, the wake-up transient of the whole circuit at tt (transistors with the
  sequencer's RTL in d_cosim). It takes about 4 CPU-minutes, longer on a busy machine, with nothing printed
  until the figures, and then draws the wake-up curve into build/sim_wake/wake.png.
- `make`: the sequencer's views, the four leaf layouts and the die (build/gds), their extraction with
  parallel fingers merged (build/pex), which the configurations simulate, and the die's LEF (build/lef).
  `make die` draws, extracts and abstracts the die alone.
- `make test`: pytest, the sequencer's Icarus smoke bench and the d_cosim smoke deck.
- CI (`.ci/run`) runs `make && make test`, then `signoff run` on `signoff/lna.toml` (every row on the whole
  circuit with the extracted die, the model, the sequencer's benches and flow, the planted faults),
  `signoff/lna_die.toml` (DRC, LVS, extraction and LEF of the die, its S11 row and wiring fault),
  `signoff/lna_drawn.toml` (DRC, LVS and one row on each drawn leaf) and `signoff/lna_fingers.toml` (the
  die's row and the whole circuit's RF rows on the kit's other netlist form, finger by finger), and prints
  `signoff/pending`.
- Outside CI, each writing its table in doc/: `make crossings`, `make mc`, `make model-sweep`,
  `make supply-ramp`, `make layout-png` (the leaves and the die with its pins named); `make current-routed` runs the current bench with the routed
  sequencer; `make flow` runs the stock OpenROAD flow alone,
  `make model-params` rewrites model/lna_model_tt.params, `python3 doc/plots.py RUN LABEL` draws the
  datasheet's curves from a run folder, and `python3 doc/datasheet.py RUN COMMIT SWEEP_COMMIT` writes
  doc/datasheet.md from a CI run's project folder and doc/datasheet_template.md.

## Tools it needs

ngspice 45 with XSPICE d_cosim, Icarus Verilog, Yosys, KLayout's Python module (`$PYTHON_EXE`), Python 3 with
NumPy, Matplotlib and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff` (which runs the kit's DRC, Magic and Netgen), the project's sign-off tool (`signoff help`). `signoff run` ends with one
verdict line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list `signoff/pending`, which CI prints.

## Layout of the repository

`cells/` one block a file · `benches/` ngspice decks and their measurement scripts · `layout/` the layout
script (`draw.py`, one file a leaf and `lna_die.py` for the die, `kit.py`), the finger merge, the LEF writer
and the PNG writer · `rtl/` the sequencer,
its synthesis and its Icarus benches' runner · `model/` the real-number model and its bench · `flow/` the stock
OpenROAD flow · `sizing/` the ACM script · `sweeps/` crossings, mismatch, model-sweep and supply-ramp runs ·
`signoff/` the configurations, the locked limits' copies, the pending list · `tests/` pytest, the Icarus
bench, `tests/cases/` inputs written here, `tests/faults/` planted faults · `doc/` design notes, the review
table, the datasheet, the sweeps' tables, the pin table's script, plots and layout pictures.
