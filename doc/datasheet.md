# Cerulean-wake datasheet

Cerulean-wake is a 2.4 GHz differential low-noise amplifier macro on IHP SG13G2 (1.2 V devices) for a
duty-cycled IEEE 802.15.4 receiver. It has a high-sensitivity mode and a low-power mode at one third of the
high-mode current. A sequencer fast-charges the gate-bias network after power-down, so that the amplifier is
ready, and says so on READY, about 220 ns after enable.

You get a drawn die, `lna_die`: every block of the RF path except its inductors, placed and wired by
`layout/lna_die.py`. You add Lg, Ls, Ld and the common-mode tail off the die, and the sequencer beside it.
Every figure below names the run that made it and says whether it comes from the extracted layout, the
schematic or the model. "Extracted" means the whole die as signoff extracts it (Magic, capacitance). The
inductors are lumped (`ind_q10`, Q = 10). The core's gate and source trunks' resistance, which a
capacitance-only extraction leaves out, is simulated as the kit's Rparasitic at the die's LG and S pins
(3 and 1.3 Ω a side).

The kit's PSP card gives the same fingers two gate capacitances: one multi-finger device has about 140 fF a
side less than the same fingers as one-finger devices, which is how Magic extracts them. Both forms are
judged. Tables marked "merged" simulate the extraction with its parallel fingers merged (`make pex`,
`signoff/lna.toml`, `signoff/lna_die.toml` and `signoff/lna_drawn.toml`); tables marked "finger by finger"
simulate signoff's own extraction of the die (`signoff/lna_fingers.toml`).

## Block diagram

One side of the pair; the other mirrors it. Everything between the die's pins (┤ ├) is drawn.

```
 PKG_P ─ 1 nH bondwire ─ RFIN_P ─ Lg 5.8 nH ─┤LG_P├─ Cin 4.5 pF ─┬─ G_P ──────┐      VDD ─ 18 Ω ─┤LDC├─ Ld 3.7 nH ─┐
                                                                │            │                                  │
                             fast_charge: Rb (rppd) + switch ◄── FC     ┌────┴───────┐                          │
                                                                │       │ lna_core   ├─ D_P ──────────────┤D_P├┘
                                          VB      VCAS ─ 1.35 pF ─ 18 Ω ─► M2        │   └─ Cd1 ─┬─┤RFOUT_P├
                                                                        └────┬───────┘          Cd2 ─ VSS
                                  Cex 0.1 pF (G_P–S_P)                     ┤S_P├─ Ls 0.8 nH ─ S_CM ─ 6 nH tail ─ VSS
 VDD ─ 2 × 30 Ω ─ 2 × 19.2 pF ─ VSS: damped on-chip decoupling
 bias_gen: β-multiplier with start-up → PMOS mirror (55 unit fingers; 18 in low mode) → cascoded replica
           M1/8 in two segments → VB; replica stack M1/16 + M2/16 → VCAS; all return to the S_CM pin;
           BIAS_OK = reference running
 power_down: EN = 0 pulls the gates, VB and VCAS low and the reference into its zero-current state
 six kit inverters buffer EN, FC and MODE_Q on the die
 lna_seq (off the die): EN MODE CLK CNT[3:0] BIAS_OK ──► FC, MODE_Q, READY
```

The two output coils join VDD through 18 Ω, which the differential signal does not see: it damps the
common mode. The replicas sense S_CM itself, so the core's current does not depend on the tail's DC
resistance. Their sense resistors copy the source trunk and half of Ls's RF loss, which centres the core
current between coils with no DC resistance and coils whose DC resistance equals their RF loss.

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
| READY | out | 1 one CLK cycle after the hold ends, when the gain is within 1 dB of its final value; not so for up to three CLK cycles after a MODE change, nor during a supply ramp with EN high (see below) |

## The die

![lna_die with its pins](layout_lna_die.png)

`lna_die` is
416 µm wide and 264 µm high, 0.110 mm² (lna_die.area_um2 in the same run: 109824 µm²).
The core sits low on the vertical axis with fast_charge and power_down above it. The sources go straight
down to the bottom edge and the drains run up TopMetal2 lanes to the top edge, beside VDD spines. Each Cin
stands beside the core with its Lg pin on the side edge, and the decoupling fills the side columns. The RF
runs of the two halves are mirror images about the axis, wire for wire. bias_gen and the line buffers sit at
the lower left and their lines rise in a Metal3 bank beside the P side's lane, so more of them cross under
the P side's gate run than under the N side's:
the merged extraction gives G_P 121.4 fF of wiring and G_N 119.7 fF, 1.4% apart.
The LEF abstract is `make lef` (build/lef/lna_die.lef); the table below is
`python3 doc/pins.py build/gds/lna_die.gds lna_die`, with coordinates from the die's lower-left corner.

| pin | metal | x (um) | y (um) | width x height (um) |
|---|---|---|---|---|
| BIAS_OK | Metal4 | 157.06 | 0.75 | 0.6 x 1.5 |
| D_N | TopMetal2 | 237.34 | 260 | 8 x 8 |
| D_P | TopMetal2 | 178.66 | 260 | 8 x 8 |
| EN | Metal4 | 162.46 | 0.75 | 0.6 x 1.5 |
| FC | Metal4 | 165.34 | 0.75 | 0.6 x 1.5 |
| LDC | TopMetal2 | 208 | 260 | 8 x 8 |
| LG_N | TopMetal2 | 412 | 78 | 8 x 8 |
| LG_P | TopMetal2 | 4 | 78 | 8 x 8 |
| MODE_Q | Metal4 | 168.22 | 0.75 | 0.6 x 1.5 |
| RFOUT_N | TopMetal2 | 299 | 260 | 8 x 8 |
| RFOUT_P | TopMetal2 | 117 | 260 | 8 x 8 |
| S_CM | TopMetal2 | 208 | 4 | 8 x 8 |
| S_N | TopMetal2 | 235.04 | 4 | 8 x 8 |
| S_P | TopMetal2 | 180.96 | 4 | 8 x 8 |
| VDD | TopMetal2 | 194 | 260 | 8 x 8 |
| VDD | TopMetal2 | 222 | 260 | 8 x 8 |
| VSS | TopMetal2 | 195 | 4 | 8 x 8 |
| VSS | TopMetal2 | 221 | 4 | 8 x 8 |

Connect the inductors at these pins:

| inductor | between | value in the figures |
|---|---|---|
| Lg, each side | RFIN_x (the package lead) and LG_x, on the side edges | 5.8 nH, Q 10 |
| Ls, each side | S_x and S_CM, on the bottom edge | 0.8 nH, Q 10 |
| common-mode tail | S_CM and VSS | 6 nH, Q 10 |
| Ld, each side | D_x and LDC, on the top edge | 3.7 nH, Q 10 |

The differential current of Ls and of Ld flows through the joint of each pair (S_CM, LDC), so join the two
coils of a pair at that pin, as the two halves of one centre-tapped coil, and not by a wire across the die.
The die's extraction has capacitance only: the drain lanes (about 200 µm of 4 µm TopMetal2 from the core to
the D pins) add roughly 0.2 nH in series with each Ld that no figure here contains, so count them into Ld.
Fill for the metal densities is yours to add (the DRC here runs without the density rules), as is the supply
decoupling named under Integration.

## Modes

| mode | MODE | core current | use |
|---|---|---|---|
| high sensitivity | 1 | 3.6 mA a side at tt | S21 ≥ 10 dB, NF ≤ 4 dB |
| low power | 0 | one third of high | S21 ≥ 6 dB |
| power-down | EN = 0 | leakage | ≤ 2 µA |

## Wake-up and mode change

EN rising closes the fast-charge switches (FC = 1) before any clock edge and starts the bias. The bias
reference reports BIAS_OK once it carries about a tenth of its current, 11.5 ns after EN at tt
(the model's block run). After two synchroniser stages the sequencer counts CNT cycles, opens the
switches (FC = 0) and raises READY one cycle later. The cycle between FC falling and READY rising lets the
gates settle after the switches' charge injection.

```
 CLK    _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
 EN     __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 BIAS_OK ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   (11.5 ns after EN at tt)
 FC     __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|__________   (2 sync edges + CNT edges)
 READY  _______________________________|‾‾‾‾‾‾‾‾   (one edge after FC falls)
 gain   ............................/‾‾‾‾‾‾‾‾‾‾‾‾   (within 1 dB before READY)
```

A MODE change while READY = 1 passes the two synchroniser stages, then on one edge loads MODE_Q, closes the
switches and clears READY; the count then restarts and READY rises again as after EN. READY therefore stays 1
for up to three CLK cycles after MODE changes, with the old mode's gain: ignore READY for three CLK cycles
after changing MODE, and hold MODE until READY has risen again. EN low resets everything at once.

READY does not watch the supply. With EN tied to a supply that ramps up, BIAS_OK comes with the reference,
well below the supply range, and READY can rise before the gain is within 1 dB: hold EN low until the
supply is up (Integration below).

The hold must outlast the slew of VB with both gates tied to it. With a hold of 2 the switches opened at
ss_cold in low mode while VB was still rising, and the gates then recovered through Rb for about 300 ns
(doc/notes.md), so the sequencer counts at least 4 cycles whatever CNT says. A hold of 3 was not run.

## Results

From the clean-clone `.ci/run` of commit 8c227a3, where `signoff run` ended SIGNOFF PASS for all four configurations. Each cell is
the worst value at that corner (a row printed per mode, per wake-up or per package gives its worst); the
tables are written by `python3 doc/corners.py build/signoff/NAME/spec/values.csv signoff/NAME.toml`. Corners:
tt 1.20 V 27 °C; ss_hot 1.14 V 85 °C and ss_cold 1.14 V −40 °C with worst-case passives; ff_hot 1.26 V 85 °C
and ff_cold 1.26 V −40 °C with best-case passives.

### The whole circuit, merged

`signoff/lna.toml`, the extracted die, merged. The model rows come from the model, the seq and flow rows
from the RTL and the routed sequencer; iip3_high and s11_stretch are stretch rows, ka_* known-answer decks.
stability holds 1 nH in each supply bondwire, stability_package 0.5 and 2 nH. power_high and mode_ratio take
the inductors' DC resistance at their RF loss, the rows ending in _dc0 at zero.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| s21_high | >= 10.0 dB | 14.048 | 14.738 | 13.801 | 14.127 | 13.002 |
| nf_high | <= 4.0 dB | 1.6756 | 1.9837 | 1.4254 | 1.8658 | 1.3174 |
| s11 | <= -8.0 dB | -10.354 | -11.101 | -10.504 | -10.407 | -10.042 |
| s21_low | >= 6.0 dB | 9.1658 | 9.9317 | 8.3702 | 9.6661 | 7.9004 |
| stability | >= 1.0  | 1.0014 | 1.0022 | 1.0016 | 1.0012 | 1.0009 |
| power_high | <= 10.0 mW | 8.3602 |  |  |  |  |
| mode_ratio | 0.3 to 0.37  | 0.35698 | 0.3511 | 0.35641 | 0.35869 | 0.35017 |
| pd_current | <= 2.0 uA | 0.027175 | 0.041508 | 0.0013694 | 0.92486 | 0.036777 |
| wake | <= 500.0 ns | 220.01 | 220.03 | 220.03 | 220.02 | 220.02 |
| startup | <= 300.0 ns | 70.873 | 56.947 | 73.467 | 54.233 | 72.808 |
| function_tt | >= 10.0 dB | 14.658 |  |  |  |  |
| function | >= 10.0 dB | 14.658 | 15.009 | 14.044 | 14.863 | 13.836 |
| model_s21 | <= 1.0 dB | 0.002 | 0.003 | 0.003 | 0.006 | 0.003 |
| seq_bench | <= 0  | 0 |  |  |  |  |
| seq_reset | <= 0  | 0 |  |  |  |  |
| flow_setup | >= 0.0 ns | 23.404 |  |  |  |  |
| flow_hold | >= 0.0 ns | 0.103 |  |  |  |  |
| flow_route | <= 0  | 0 |  |  |  |  |
| iip3_high | >= -10.0 dBm | -0.52 |  |  |  |  |
| s11_stretch | <= -10.0 dB | -10.354 | -11.101 | -10.504 | -10.407 | -10.042 |
| ka_r100_s11 | <= -40.0 dB | -240 | -240 | -240 | -240 | -240 |
| ka_r100_s22 | <= -40.0 dB | -240 | -240 | -240 | -240 | -240 |
| ka_pad_s21 | -3.05 to -2.95 dB | -3.0001 | -3.0001 | -3.0001 | -3.0001 | -3.0001 |
| ka_pad_nf | 2.95 to 3.05 dB | 3.0001 | 3.0001 | 3.0001 | 3.0001 | 3.0001 |
| mode_change | <= 500.0 ns | 230.27 | 230.26 | 230.26 | 230.27 | 230.27 |
| stability_package | >= 1.0  | 1.0014 | 1.0021 | 1.0016 | 1.0011 | 1.0009 |
| power_high_dc0 | <= 10.0 mW | 8.9573 |  |  |  |  |
| mode_ratio_dc0 | 0.3 to 0.37  | 0.34216 | 0.34 | 0.34307 | 0.33913 | 0.33682 |
| model_power_high | <= 10.0 mW | 8.435 |  |  |  |  |

Mismatch in the same run (10 fixed-seed samples at tt): high-mode S21 13.93–14.14 dB, mode ratio 0.354–0.364. The planted faults (replica finger width, start-up branch open, the model's power, the count compare) each failed their row.

S-parameters at the package plane (S11, S12) and the output pins (S21, S22), the worst over 2.40–2.48 GHz,
from the `sparam` runs of the same configuration. S22 and S12 are printed figures with no row. S22 is taken
against the 100 Ω port with the mixer's quad left on the output, as the mixer is the stage this port faces.
The capacitive tap is sized for gain into the mixer, not for a 100 Ω output match, so S22 is poor; match the
mixer to it with these figures.

| corner | S21 high / low (dB) | S11 high / low (dB) | S22 high / low (dB) | S12 high / low (dB) |
|---|---|---|---|---|
| tt | 14.05 / 9.17 | -13.46 / -10.35 | -5.67 / -4.72 | -33.74 / -34.10 |
| ss_hot | 14.74 / 9.93 | -14.95 / -11.10 | -9.45 / -8.00 | -32.96 / -33.05 |
| ss_cold | 13.80 / 8.37 | -13.76 / -10.50 | -8.11 / -7.34 | -35.26 / -33.89 |
| ff_hot | 14.13 / 9.67 | -12.56 / -10.41 | -4.05 / -3.15 | -33.40 / -35.09 |
| ff_cold | 13.00 / 7.90 | -12.81 / -10.04 | -3.43 / -2.88 | -35.94 / -36.12 |

### The die

`signoff/lna_die.toml`: DRC 0, LVS match, extraction and the LEF abstract of the die, and the locked row
on it, merged. The planted fault `die_source_open` (the source runs stopping short of the N side's bar)
failed lvs.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| die_s11 | <= -8.0 dB | -10.354 | -11.101 | -10.504 | -10.407 | -10.042 |

### The whole circuit, finger by finger

`signoff/lna_fingers.toml`, signoff's own extraction of the die, finger by finger: the die's locked row, the
whole circuit's RF rows and the bias start-up.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| die_s11 | <= -8.0 dB | -9.4718 | -10.037 | -9.3054 | -9.7447 | -9.0117 |
| s21_high_fingers | >= 10.0 dB | 12.849 | 12.705 | 12.081 | 13.269 | 12.269 |
| s21_low_fingers | >= 6.0 dB | 7.9709 | 8.0574 | 6.6039 | 8.8415 | 7.0498 |
| s11_fingers | <= -8.0 dB | -9.4718 | -10.037 | -9.3054 | -9.7447 | -9.0117 |
| nf_high_fingers | <= 4.0 dB | 1.9517 | 2.2951 | 1.7424 | 2.0915 | 1.5517 |
| stability_fingers | >= 1.0  | 1.0014 | 1.0021 | 1.0016 | 1.0011 | 1.0009 |
| stability_package_fingers | >= 1.0  | 1.0013 | 1.002 | 1.0016 | 1.0011 | 1.0009 |
| startup_fingers | <= 300.0 ns | 71.24 | 56.456 | 72.913 | 54.473 | 74.582 |

### The drawn leaves, merged

`signoff/lna_drawn.toml`: DRC 0 and LVS match for the four leaves, one row on each, and the fast-charge
switch's on-resistance on fast_charge.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| core_s21_high | >= 10.0 dB | 13.878 | 14.715 | 13.731 | 13.873 | 12.735 |
| gate_network_nf | <= 4.0 dB | 1.6737 | 1.9783 | 1.4119 | 1.8735 | 1.3159 |
| mirror_startup | <= 300.0 ns | 68.771 | 56.048 | 69.805 | 53.547 | 71.21 |
| power_down_current | <= 2.0 uA | 0.0095236 | 0.027267 | 0.00029961 | 0.24576 | 0.0077199 |
| fc_ron | <= 1000.0 ohm | 122.57 | 261.44 | 433.41 | 50.865 | 55.4 |

Supply current in the same run (`current`, the extracted die, merged, the gate-level sequencer on the same supply): high mode 6.97 mA (tt), 4.17 mA (ss_cold), 10.94 mA (ff_hot); low mode 2.49 mA (tt), 1.49 mA (ss_cold), 3.92 mA (ff_hot); power-down 0.92 µA at ff_hot. With the inductors' DC resistance at zero, high mode 7.46 mA (tt), 4.42 mA (ss_cold), 11.94 mA (ff_hot). NF in low mode (printed, no row) is 2.36 dB at tt and 2.76 dB at ss_hot. Power-down is averaged over one CLK cycle from the forced-off operating point with CLK running, before EN rises; high and low mode over two cycles each, 340 ns after EN and 309 ns after MODE.

## Mismatch and range crossings

100 fixed-seed mismatch samples (`make mc`, doc/mc.md, the extracted die, on commit da13ef8). At tt,
merged: high-mode S21 13.69–14.21 dB (σ 0.112 dB), low-mode S21 8.446–9.548 dB, S11 -13.86 to -9.998 dB, mode ratio at the operating point 0.3419–0.3609 (σ 0.00369), high-mode core current σ 3.1% of its mean, high-mode power at zero DC resistance 8.94 mW mean, σ 0.270 mW, 9.473 mW at most, 9.75 mW at three sigma. At ss_cold, finger by finger: high-mode S21 11.54–12.36 dB (σ 0.14 dB), low-mode S21 5.727–7.048 dB (σ 0.235 dB, 2 of 100 samples under its 6.0 dB limit), S11 at most -9.242 dB, core current σ 3.2% in high mode and 4.1% in low mode; at tt, high-mode power at zero DC resistance 8.96 mW mean, σ 0.200 mW, 9.406 mW at most, 9.56 mW at three sigma.

At the specification's range crossings (`make crossings`, doc/crossings.md, the extracted die and leaves,
merged, on commit 0e8b2fb: ss with best-case passives at −40 and 85 °C, ff with worst-case passives
at 85 °C and 1.14 V and at −40 °C and 1.26 V) every row of the blocks' shortest benches is met:
S21 ≥ 13.122 / 8.0127 dB, S11 ≤ -9.8951 dB, NF ≤ 1.9897 dB, μ ≥ 1.0009, start-up ≤ 82.719 ns, bias-path power-down current ≤ 0.23041 µA, switch on-resistance ≤ 328.6 Ω.

## The model beside the transistors

The model (model/lna_model.sv) takes its parameters from block runs of the extracted die at each corner
(`model` bench): the die's Y matrix at its LG, S, D and RFOUT pins in each mode, with the fast-charge switches
open and closed, the mixer load, the trunks, the currents, the drain noise and the start-up. It solves them
with Lg, Ls, Ld, the bondwires and the ports, and is compared with the transistors' S21 at 2.44 GHz from the
same command. Same CI run, merged:

| corner | S21 high, model / transistors (dB) | S21 low, model / transistors (dB) | NF high, model (dB) | high-mode current, model (mA) | wake, model (ns) |
|---|---|---|---|---|---|
| tt | 14.50 / 14.50 | 9.73 / 9.73 | 1.66 | 7.03 | 218 |
| ss_hot | 15.01 / 15.01 | 10.34 / 10.34 | 1.98 | 7.50 | 218 |
| ss_cold | 14.17 / 14.17 | 8.82 / 8.82 | 1.43 | 4.34 | 218 |
| ff_hot | 14.63 / 14.62 | 10.26 / 10.26 | 1.84 | 10.99 | 218 |
| ff_cold | 13.55 / 13.55 | 8.51 / 8.52 | 1.30 | 6.39 | 218 |

The S21 error is at most 0.006 dB (row model_s21, limit 1 dB). The model's noise figure, solved through the same matrix, is within 0.02 dB of the transistors' .noise (noise bench) at every corner; no row compares it. Over every CNT, both modes and 32 phases of EN against the clock, the model with the
sequencer's RTL never lets READY rise before the gain is within 1 dB (`make model-sweep`,
doc/model_sweep.md, on the parameters of commit 8c227a3).

## Curves

From the tt runs of the same CI run (the extracted die, merged), drawn by
`python3 doc/plots.py build/signoff/lna "CI run of 8c227a3"`:

![S21, S11 and S22 in band](sparams.png)

![Noise figure](nf.png)

![Wake-up](wake.png)

Layouts of the four leaves (`make layout-png`), each drawn into the die as it is:

![lna_core](layout_lna_core.png) ![bias_gen](layout_bias_gen.png)
![fast_charge](layout_fast_charge.png) ![power_down](layout_power_down.png)

## Integration

- **Inductors.** Connect them at the die's pins as tabled under The die, each coil pair joined at its
  centre pin.
- **Supply bondwires.** The common mode is stable (μ ≥ 1 from 0.1 to 40 GHz, both two-ports and modes, every
  corner, both netlist forms) with 0.5 to 2 nH and 0.2 Ω in each of VDD and VSS (rows stability,
  stability_package and their finger-by-finger twins). No other supply inductance was simulated.
- **RF bondwires.** The figures include 1 nH with 0.2 Ω in each RF lead. A package with other leads moves the
  input match: Lg (5.8 nH) and Cin are centred for 1 nH.
- **Decoupling.** On the die, 38.4 pF of MIM behind 15 Ω of rsil (two halves of 19.2 pF behind 30 Ω) damp
  the supply bondwires' resonance. Add package decoupling as usual; the stability figures were taken
  without it.
- **Common mode.** The pair is pseudo-differential with a 6 nH common-mode tail and an 18 Ω common-mode load
  at the output coils' joint. μ of the common-mode two-port is taken with 25 Ω common-mode terminations; a
  balun or antenna presenting a lossless common mode was not simulated.
- **Density.** Add fill for the kit's density rules around the die; the die was checked without them.
- **CLK.** 32 MHz with real edges; it must run while EN = 1. Timing of the sequencer is closed at the kit's
  slow and fast corners with a 5% derate (`make flow`).
- **CNT.** Values below 4 count 4. The wake-up time grows by 31.25 ns for each count above 4.
- **Supply ramp.** With EN tied to a supply that ramps over 1 µs, READY rises at 0.91 V, 152 ns before the gain is within 1 dB (`make supply-ramp`, doc/supply_ramp.md, tt, on commit 018973e: the extracted leaves with the schematic wiring of that commit, before the die was drawn). Hold EN low until the supply is up.

## Noise in the kit's models

The noise figure is .noise in ngspice on the kit's models. In the PSP 103 MOSFET model (OSDI) the kit's
default (rfmode = 0) gives the channel's thermal noise, flicker noise, the induced gate noise with its
correlation (swign = 1) and the gate current's shot noise (swigate = 1); its parameter file sets the gate
resistance (rshg, rgo) and the substrate and well resistances (rbulko, rwello, rjunso, rjundo) to zero
unless rfmode = 1, so their thermal noise is left out. The gate and source trunks' resistance is in the
netlist as the kit's Rparasitic (3 and 1.3 Ω a side), with its thermal noise. The kit's rppd and rsil
resistors (r3_cmc) and the project's inductor model (ind_q10, noisy resistors for Q = 10) add their thermal
noise; MIM capacitors are noiseless. The noise of the switching sequencer and of the clock is not in .noise,
and ngspice's devices are silent in a transient.

## Known limits of the figures

- The extraction has no inductance and no resistance. The drain lanes' inductance is left to Ld (above), the
  trunks' resistance is estimated, and the runs to AC grounds (VB, VCAS, the SCM sense) were held at 0.3 nH
  each only on the schematic wiring before the die was drawn (clean-clone CI of 37aaff8).
- The finger-by-finger form is the tighter one: its low-mode S21 at ss_cold (6.60 dB against 6 dB) is the least margin of any RF row (finger-by-finger table above).
- Inductors are lumped with a Q of 10; the kit has no inductor model. The current bench runs their DC
  resistance at their RF loss and at zero.
- The replica segments, their cascodes and the VCAS stack's copies are each 11 fingers in a diffusion of
  their own, with dummies, against the core's 22; the kit's model has no diffusion-edge parameters, so no simulation shows the
  systematic error that this puts on the replica's 8:1 and the VCAS stack's 16:1 ratios.
- The bias generator's 1 µm wide sense resistors and the cascode gate's rsil run above the resistor model's
  default current density (ngspice warns); the kit sets no limit of its own.

---

This datasheet is written by `python3 doc/datasheet.py RUN COMMIT SWEEP_COMMIT` from doc/datasheet_template.md, with
RUN the project folder of the CI run it cites.
