# Cerulean-wake datasheet

Cerulean-wake is a 2.4 GHz differential low-noise amplifier macro on IHP SG13G2 (1.2 V devices) for a
duty-cycled IEEE 802.15.4 receiver. It has a high-sensitivity mode and a low-power mode at one third of the
high-mode current. A sequencer fast-charges the gate-bias network after power-down, so that the amplifier is
ready, and says so on READY, about 220 ns after enable.

Every figure below names the run that made it and says whether it comes from the extracted layout, the
schematic or the model. "Extracted" means: the four leaf blocks (lna_core, bias_gen, fast_charge,
power_down) drawn by `layout/`, extracted by signoff (Magic, capacitance) with their parallel fingers merged
(`make pex`); the passives outside the core (Lg, Ls, Ld, Rd, Cin, Cd1, Cd2, decoupling) and the wiring
between blocks stay schematic, with estimated wire loads on LG and RFOUT.

## Block diagram

One side of the pair; the other mirrors it.

```
 PKG_P ─ 1 nH bondwire ─┤RFIN_P├─ Lg 7 nH ─ Cin 4.5 pF ─┬─ G_P ──────────┐                VDD
                                                       │                │                 │
                            fast_charge: Rb (rppd)     │             ┌──┴─────────┐    Ld ∥ Rd
                            + switch across Rb ◄── FC  │             │ lna_core   ├─ D_P ─ Cd1 ─┬─┤RFOUT_P├
                                                       │             │ M1 CS      │            Cd2
                                        VB ── VCAS ──────────────────► M2 cascode │             │
                                                                     └──┬─────────┘            VSS
                                                Cex (G_P–S_P), Ls 0.8 nH ─ S_CM ─ 2 nH tail ─ VSS
 VDD ─ 15 Ω ─ 19.2 pF ─ VSS: damped on-chip decoupling
 bias_gen: β-multiplier with start-up → PMOS mirror (3 units; 2 off in low mode) → replica M1/16 → VB;
           replica stack M1/16 + M2/16 → VCAS; BIAS_OK = reference running
 power_down: EN = 0 pulls the gates, VB and VCAS low and the reference into its zero-current state
 lna_seq: EN MODE CLK CNT[3:0] BIAS_OK ──► FC, MODE_Q, READY
```

## Pins

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.14–1.26 V and ground; the sequencer shares them |
| RFIN_P, RFIN_N | in | 100 Ω differential input; the reference plane is the package side of 1 nH bondwires |
| RFOUT_P, RFOUT_N | out | 100 Ω differential output, the mixer's RF input |
| EN | in | 1 = on; 0 = power-down at once, asynchronous; also resets the sequencer and gates its clock |
| MODE | in | 1 = high sensitivity, 0 = low power; applied through the sequencer |
| CLK | in | 32 MHz; must run while EN = 1 |
| CNT[3:0] | in | fast-charge hold in CLK cycles after the bias is up; values below 4 count 4 |
| READY | out | 1 when the gain is within 1 dB of its final value, one CLK cycle after the hold ends |

## Modes

| mode | MODE | core current | use |
|---|---|---|---|
| high sensitivity | 1 | 3.2 mA a side at tt | S21 ≥ 10 dB, NF ≤ 4 dB |
| low power | 0 | one third of high | S21 ≥ 6 dB |
| power-down | EN = 0 | leakage | ≤ 2 µA |

## Wake-up and mode change

EN rising closes the fast-charge switches (FC = 1) before any clock edge and starts the bias. The bias
reference reports BIAS_OK; after two synchroniser stages the sequencer counts CNT cycles, opens the switches
(FC = 0) and raises READY one cycle later. The cycle between FC falling and READY rising lets the gates
settle after the switches' charge injection.

```
 CLK    _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
 EN     __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 BIAS_OK ______|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   (about 30-70 ns after EN)
 FC     __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________   (2 sync edges + CNT edges)
 READY  _______________________________|‾‾‾‾‾‾‾‾   (one edge after FC falls)
 gain   ............................/‾‾‾‾‾‾‾‾‾‾‾‾   (within 1 dB before READY)
```

A MODE change while READY = 1 passes the two synchroniser stages, then on one edge loads MODE_Q, closes the
switches and clears READY; the count then restarts and READY rises again as after EN. READY therefore stays 1
for up to three CLK cycles after MODE changes, with the old mode's gain: ignore READY for three CLK cycles
after changing MODE, and hold MODE until READY has risen again. EN low resets everything at once.

The hold must outlast the slew of VB with both gates tied to it. With a hold of 2 the switches opened at
ss_cold in low mode while VB was still rising, and the gates then recovered through Rb for about 300 ns
(doc/notes.md), so the sequencer counts at least 4 cycles whatever CNT says. A hold of 3 was not run.

## Results

From the clean-clone `.ci/run` of commit d5f8f08 (`signoff run signoff/lna.toml` and
`signoff/lna_drawn.toml`, both SIGNOFF PASS), extracted layout. Each cell is the worst value at that corner
(a row printed per mode or per wake-up gives its worst); the table is written by
`python3 doc/corners.py build/signoff/NAME/spec/values.csv signoff/NAME.toml`. The model rows come from the
model, the seq and flow rows from the RTL and the routed sequencer; iip3_high and s11_stretch are stretch
rows, ka_* known-answer decks. Corners: tt 1.20 V 27 °C; ss_hot 1.14 V 85 °C and ss_cold 1.14 V −40 °C with
worst-case passives; ff_hot 1.26 V 85 °C and ff_cold 1.26 V −40 °C with best-case passives.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| s21_high | >= 10.0 dB | 15.206 | 14.963 | 13.753 | 15.549 | 14.201 |
| nf_high | <= 4.0 dB | 1.5206 | 1.7521 | 1.3892 | 1.6232 | 1.2471 |
| s11 | <= -8.0 dB | -12.938 | -14.157 | -13.564 | -12.858 | -12.487 |
| s21_low | >= 6.0 dB | 10.438 | 10.479 | 8.5939 | 11.118 | 9.2098 |
| stability | >= 1.0  | 1.0003 | 1.0004 | 1.0004 | 1.0003 | 1.0003 |
| power_high | <= 10.0 mW | 7.3113 |  |  |  |  |
| mode_ratio | 0.3 to 0.37  | 0.33652 | 0.33361 | 0.34528 | 0.33252 | 0.33973 |
| pd_current | <= 2.0 uA | 0.021057 | 0.022966 | 0.0012977 | 0.80575 | 0.031325 |
| wake | <= 500.0 ns | 220.01 | 220.01 | 220.01 | 220.02 | 220.01 |
| startup | <= 300.0 ns | 29.462 | 36.704 | 35.316 | 29.05 | 28.986 |
| function_tt | >= 10.0 dB | 15.379 |  |  |  |  |
| function | >= 10.0 dB | 15.379 | 15.204 | 13.937 | 15.977 | 14.713 |
| model_s21 | <= 1.0 dB | 0.088 | 0.099 | 0.096 | 0.072 | 0.075 |
| seq_bench | <= 0  | 0 |  |  |  |  |
| seq_reset | <= 0  | 0 |  |  |  |  |
| flow_setup | >= 0.0 ns | 23.404 |  |  |  |  |
| flow_hold | >= 0.0 ns | 0.103 |  |  |  |  |
| flow_route | <= 0  | 0 |  |  |  |  |
| iip3_high | >= -10.0 dBm | -0.09 |  |  |  |  |
| s11_stretch | <= -10.0 dB | -12.938 | -14.157 | -13.564 | -12.858 | -12.487 |
| ka_r100_s11 | <= -40.0 dB | -240 | -240 | -240 | -240 | -240 |
| ka_pad_s21 | -3.05 to -2.95 dB | -3.0001 | -3.0001 | -3.0001 | -3.0001 | -3.0001 |
| ka_pad_nf | 2.95 to 3.05 dB | 3.0001 | 3.0001 | 3.0001 | 3.0001 | 3.0001 |
| fc_ron | <= 1000.0 ohm | 86.823 | 227.63 | 574.78 | 38.44 | 43.825 |
| mode_change | <= 500.0 ns | 230.27 | 230.26 | 230.27 | 230.26 | 230.27 |
| model_power_high | <= 10.0 mW | 7.317 |  |  |  |  |

Mismatch in the same run (10 fixed-seed samples at tt): high-mode S21 14.82–15.41 dB, mode ratio
0.327–0.342. The planted faults (replica finger width, start-up branch open, the model's power, the count
compare) each failed their row.

The drawn leaves alone (`signoff/lna_drawn.toml`: DRC 0, LVS match for the four cells):

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| core_s21_high | >= 10.0 dB | 15.206 | 14.963 | 13.753 | 15.549 | 14.201 |
| gate_network_nf | <= 4.0 dB | 1.5206 | 1.7521 | 1.3892 | 1.6232 | 1.2471 |
| mirror_startup | <= 300.0 ns | 29.238 | 36.776 | 35.003 | 29.065 | 28.949 |
| power_down_current | <= 2.0 uA | 0.0032414 | 0.0086873 | 8.1801e-05 | 0.12593 | 0.0018857 |

Supply current in the same run (`current`, extracted layout): high mode 6.09 mA at tt, 3.45 mA at ss_cold,
9.75 mA at ff_hot; low mode 2.05, 1.19 and 3.24 mA; power-down 0.81 µA at ff_hot. NF in low mode (printed,
no row) is 2.18 dB at tt and 2.50 dB at ss_hot. Power-down is averaged over one CLK cycle from the forced-off
operating point with CLK running, before EN rises; high and low mode over two cycles each, 340 ns after EN
and 309 ns after MODE. With the sequencer as the stock flow routed it (74 cells with its
clock-tree, hold and port buffers, against 46 synthesised; no wire parasitics; `make current-routed`,
extracted leaves): 7.315 mW and ratio 0.3369 at tt, power-down 0.025 µA at tt and 0.995 µA at ff_hot.

## Mismatch and range crossings

100 fixed-seed mismatch samples at tt (`make mc`, doc/mc.md, extracted layout): high-mode S21 14.82–15.61 dB
(σ 0.17 dB), low-mode S21 9.75–11.11 dB, S11 −18.3 to −12.6 dB, mode ratio at the operating point
0.321–0.351 (σ 0.006); no sample misses a limit.

At the specification's range crossings (`make crossings`, doc/crossings.md, extracted layout: ss with
best-case passives at −40 and 85 °C, ff with worst-case passives at 85 °C and 1.14 V and at −40 °C and
1.26 V) every row of the blocks' shortest benches is met: S21 ≥ 13.92 / 8.85 dB, S11 ≤ −12.32 dB, NF ≤ 1.72
dB, μ ≥ 1.0003, start-up ≤ 66.3 ns, bias-path power-down current ≤ 0.12 µA.

## The model beside the transistors

The model (model/lna_model.sv) takes its parameters from block runs of the extracted leaves at each corner
(`model` bench: the core's Y matrix at each mode's bias, the tap, the currents and the start-up) and is
compared with the transistors' S21 at 2.44 GHz from the same command. Same CI run:

| corner | S21 high, model / transistors (dB) | S21 low, model / transistors (dB) | NF high, model (dB) | high-mode current, model (mA) | wake, model (ns) |
|---|---|---|---|---|---|
| tt | 15.47 / 15.39 | 10.87 / 10.78 | 1.98 | 6.10 | 218 |
| ss_hot | 15.39 / 15.29 | 10.85 / 10.75 | 2.35 | 6.41 | 218 |
| ss_cold | 14.15 / 14.05 | 8.95 / 8.86 | 1.83 | 3.47 | 218 |
| ff_hot | 15.99 / 15.94 | 11.73 / 11.66 | 2.07 | 9.77 | 218 |
| ff_cold | 14.72 / 14.66 | 9.86 / 9.79 | 1.60 | 5.49 | 218 |

The S21 error is at most 0.10 dB (row model_s21, limit 1 dB). The model's noise figure follows the sizing
script's formula and reads 0.35–0.6 dB above the transistors' .noise (1.25–1.75 dB); no row compares it.
Its currents agree with the `current` bench within 0.6%. Over every CNT, both modes and 32 phases of EN
against the clock, the model with the sequencer's RTL never lets READY rise before the gain is within 1 dB
(`make model-sweep`, doc/model_sweep.md).

## Curves

From the tt runs of the same CI run (extracted layout), drawn by
`python3 doc/plots.py build/signoff/lna "CI run of d5f8f08"`:

![S21 and S11 in band](sparams.png)

![Noise figure](nf.png)

![Wake-up](wake.png)

Layouts of the four leaves (`make layout-png`):

![lna_core](layout_lna_core.png) ![bias_gen](layout_bias_gen.png)
![fast_charge](layout_fast_charge.png) ![power_down](layout_power_down.png)

## Integration

- **Bondwires.** The figures include 1 nH with 0.2 Ω in each RF lead and in VDD and VSS. A package with other
  leads moves the input match: Lg (7 nH) and Cin are centred for 1 nH.
- **Decoupling.** On-chip, 2 × 9.6 pF behind 15 Ω of rsil damp the supply bondwires' resonance; without the
  damping the common mode was unstable near 0.9 GHz (doc/notes.md, R11). Add package decoupling as usual; the
  stability figures were taken without it.
- **Common mode.** The pair is pseudo-differential with a 2 nH common-mode tail. μ of the common-mode
  two-port stays above 1 from 0.1 to 40 GHz with 25 Ω common-mode terminations; a balun or antenna presenting
  a lossless common mode was not simulated.
- **CLK.** 32 MHz with real edges; it must run while EN = 1. Timing of the sequencer is closed at the kit's
  slow and fast corners with a 5% derate (`make flow`).
- **CNT.** Values below 4 count 4. The wake-up time grows by 31.25 ns for each count above 4.
- **Supply ramp.** With EN tied to a supply that ramps over 1 µs, READY rises at 0.91 V, 116 ns before the
  gain is within 1 dB (`make supply-ramp`, doc/supply_ramp.md, extracted layout, tt). Hold EN low until the
  supply is up.

## Noise in the kit's models

The noise figure is .noise in ngspice on the kit's models. In the PSP 103 MOSFET model (OSDI) the kit's
default (rfmode = 0) gives the channel's thermal noise, flicker noise, the induced gate noise with its
correlation (swign = 1) and the gate current's shot noise (swigate = 1); its parameter file sets the gate resistance (rshg, rgo) and the substrate and well resistances
(rbulko, rwello, rjunso, rjundo) to zero unless rfmode = 1, so their thermal noise is left out. The kit's
rppd and rsil resistors (r3_cmc) and the project's inductor model (ind_q10, a noisy series resistor for Q =
10) add their thermal noise; MIM capacitors are noiseless. The noise of the switching sequencer and of the
clock is not in .noise, and ngspice's devices are silent in a transient.

## Known limits of the figures

- The kit's PSP parameter file divides the outer fringe capacitance by the finger count (cfrw = 2e-16 / ng),
  so the same fingers give 358 fF of gate capacitance as one 176-finger device and 498 fF as 176 one-finger
  devices (one M1, tt). The figures use the multi-finger form, as the schematic and the PCell give it; on
  the one-finger netlist that Magic writes, S21 is 12.3 / 7.6 dB and S11 −8.1 dB at tt.
- Inductors are lumped with a Q of 10; the kit has no inductor model.
