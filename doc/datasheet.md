# Cerulean-wake datasheet

Cerulean-wake is a 2.4 GHz differential low-noise amplifier macro on IHP SG13G2 (1.2 V devices) for a
duty-cycled IEEE 802.15.4 receiver. It has a high-sensitivity mode and a low-power mode at one third of the
high-mode current. A sequencer fast-charges the gate-bias network after power-down, so that the amplifier is
ready, and says so on READY, about 220 ns after enable.

Every figure below names the run that made it and says whether it comes from the extracted layout, the
schematic or the model. "Extracted" means that the four leaf blocks (lna_core, bias_gen, fast_charge,
power_down) are drawn by `layout/` and extracted by signoff (Magic, capacitance). The passives outside the
core (Lg, Ls, Ld, Rd, Cin, Cex, Cd1, Cd2, the decoupling and the common-mode load) and the wiring between
blocks stay schematic. That wiring carries estimated loads: 10 fF on LG, G, S and D of each side, 30 fF on
each output, and the gate and source trunks' resistance (3 and 1.3 Ω a side, Rparasitic).

The kit's PSP card gives the same fingers two gate capacitances: one multi-finger device has about 140 fF a
side less than the same fingers as one-finger devices, which is how Magic extracts them. Both forms are
judged. Tables marked "merged" simulate the extraction with its parallel fingers merged (`make pex`,
`signoff/lna.toml` and `signoff/lna_drawn.toml`); tables marked "finger by finger" simulate signoff's own
extraction (`signoff/lna_fingers.toml`).

## Block diagram

One side of the pair; the other mirrors it.

```
 PKG_P ─ 1 nH bondwire ─┤RFIN_P├─ Lg 6.3 nH ─ Cin 4.5 pF ─┬─ G_P ─ 3 Ω ─┐          VDD ─ 18 Ω ─ joint
                                                         │             │                        │
                            fast_charge: Rb (rppd)       │          ┌──┴─────────┐         Ld ∥ Rd
                            + switch across Rb ◄── FC    │          │ lna_core   ├─ D_P ─ Cd1 ─┬─┤RFOUT_P├
                                                         │          │ M1 CS      │            Cd2
                                        VB       VCAS ─ 1.35 pF ─ 18 Ω ─► M2     │             │
                                                                    └──┬─────────┘            VSS
                                  Cex 0.1 pF (G_P–S_P), 1.3 Ω, Ls 0.8 nH ─ S_CM ─ 4 nH tail ─ VSS
 VDD ─ 15 Ω ─ 38.4 pF ─ VSS: damped on-chip decoupling
 bias_gen: β-multiplier with start-up → PMOS mirror (3 units; 2 off in low mode) → replica M1/16 → VB;
           replica stack M1/16 + M2/16 → VCAS; both return to S_CM (SCM pin); BIAS_OK = reference running
 power_down: EN = 0 pulls the gates, VB and VCAS low and the reference into its zero-current state
 lna_seq: EN MODE CLK CNT[3:0] BIAS_OK ──► FC, MODE_Q, READY
```

The two output coils join VDD through 18 Ω, which the differential signal does not see: it damps the
common mode. The replicas sense S_CM itself, so the core's current does not depend on the tail's or the
coils' DC resistance.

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

## Modes

| mode | MODE | core current | use |
|---|---|---|---|
| high sensitivity | 1 | 3.6 mA a side at tt | S21 ≥ 10 dB, NF ≤ 4 dB |
| low power | 0 | one third of high | S21 ≥ 6 dB |
| power-down | EN = 0 | leakage | ≤ 2 µA |

## Wake-up and mode change

EN rising closes the fast-charge switches (FC = 1) before any clock edge and starts the bias. The bias
reference reports BIAS_OK once it carries about a tenth of its current, about 4 ns after EN (the model's
block run at tt: 3.6 ns). After two synchroniser stages the sequencer counts CNT cycles, opens the switches
(FC = 0) and raises READY one cycle later. The cycle between FC falling and READY rising lets the gates
settle after the switches' charge injection.

```
 CLK    _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
 EN     __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 BIAS_OK ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   (about 4 ns after EN)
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

From the clean-clone `.ci/run` of commit 660cc31, where `signoff run` ended SIGNOFF PASS for all three
configurations. Each cell is the
worst value at that corner (a row printed per mode, per wake-up or per package gives its worst); the tables
are written by `python3 doc/corners.py build/signoff/NAME/spec/values.csv signoff/NAME.toml`. Corners: tt
1.20 V 27 °C; ss_hot 1.14 V 85 °C and ss_cold 1.14 V −40 °C with worst-case passives; ff_hot 1.26 V 85 °C and
ff_cold 1.26 V −40 °C with best-case passives.

### The whole circuit, merged

`signoff/lna.toml`, extracted layout, merged. The model rows come from the model, the seq and flow rows from
the RTL and the routed sequencer; iip3_high and s11_stretch are stretch rows, ka_* known-answer decks.
stability holds 1 nH in each supply bondwire, stability_package 0.5 and 2 nH; both put 0.3 nH in each run
that reaches an AC ground between blocks (VB, VCAS, the SCM sense). power_high and mode_ratio take the
inductors' DC resistance at their RF loss, the rows ending in _dc0 at zero.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| s21_high | >= 10.0 dB | 14.272 | 14.768 | 13.748 | 14.369 | 13.342 |
| nf_high | <= 4.0 dB | 1.5666 | 1.8591 | 1.3693 | 1.7397 | 1.2354 |
| s11 | <= -8.0 dB | -10.755 | -11.298 | -11.157 | -10.57 | -10.743 |
| s21_low | >= 6.0 dB | 9.3916 | 10.046 | 8.4078 | 9.8797 | 8.2582 |
| stability | >= 1.0  | 1.0014 | 1.0022 | 1.0016 | 1.0012 | 1.0009 |
| power_high | <= 10.0 mW | 8.5824 |  |  |  |  |
| mode_ratio | 0.3 to 0.37  | 0.33945 | 0.34456 | 0.34314 | 0.33663 | 0.33052 |
| pd_current | <= 2.0 uA | 0.021013 | 0.023009 | 0.0012231 | 0.80571 | 0.031152 |
| wake | <= 500.0 ns | 220.01 | 220.03 | 220.03 | 220.02 | 220.02 |
| startup | <= 300.0 ns | 20.707 | 59.838 | 63.853 | 27.402 | 29.747 |
| function_tt | >= 10.0 dB | 14.958 |  |  |  |  |
| function | >= 10.0 dB | 14.958 | 15.171 | 14.267 | 15.138 | 14.196 |
| model_s21 | <= 1.0 dB | 0.059 | 0.044 | 0.023 | 0.142 | 0.078 |
| seq_bench | <= 0  | 0 |  |  |  |  |
| seq_reset | <= 0  | 0 |  |  |  |  |
| flow_setup | >= 0.0 ns | 23.404 |  |  |  |  |
| flow_hold | >= 0.0 ns | 0.103 |  |  |  |  |
| flow_route | <= 0  | 0 |  |  |  |  |
| iip3_high | >= -10.0 dBm | -0.15 |  |  |  |  |
| s11_stretch | <= -10.0 dB | -10.755 | -11.298 | -11.157 | -10.57 | -10.743 |
| ka_r100_s11 | <= -40.0 dB | -240 | -240 | -240 | -240 | -240 |
| ka_pad_s21 | -3.05 to -2.95 dB | -3.0001 | -3.0001 | -3.0001 | -3.0001 | -3.0001 |
| ka_pad_nf | 2.95 to 3.05 dB | 3.0001 | 3.0001 | 3.0001 | 3.0001 | 3.0001 |
| fc_ron | <= 1000.0 ohm | 112.24 | 263.15 | 497.56 | 47.182 | 53.259 |
| mode_change | <= 500.0 ns | 230.27 | 230.26 | 230.27 | 230.27 | 230.27 |
| stability_package | >= 1.0  | 1.0014 | 1.0021 | 1.0016 | 1.0011 | 1.0009 |
| power_high_dc0 | <= 10.0 mW | 9.2841 |  |  |  |  |
| mode_ratio_dc0 | 0.3 to 0.37  | 0.32282 | 0.32726 | 0.33 | 0.31799 | 0.31708 |
| model_power_high | <= 10.0 mW | 8.638 |  |  |  |  |

Mismatch in the same run (10 fixed-seed samples at tt): high-mode S21 13.90–14.46 dB, mode ratio 0.332–0.346.
The planted faults (replica finger width, start-up branch open, the model's power, the count compare) each
failed their row.

### The whole circuit, finger by finger

`signoff/lna_fingers.toml`, extracted layout, finger by finger; its first four rows are the drawn leaves'
locked rows.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| core_s21_high | >= 10.0 dB | 13.073 | 12.762 | 12.065 | 13.555 | 12.632 |
| gate_network_nf | <= 4.0 dB | 1.8133 | 2.161 | 1.6797 | 1.93 | 1.433 |
| mirror_startup | <= 300.0 ns | 19.135 | 59.429 | 66.73 | 27.17 | 30.266 |
| power_down_current | <= 2.0 uA | 0.003241 | 0.0086882 | 8.1801e-05 | 0.12601 | 0.0018837 |
| s21_high_fingers | >= 10.0 dB | 13.073 | 12.762 | 12.065 | 13.555 | 12.632 |
| s21_low_fingers | >= 6.0 dB | 8.1429 | 8.2117 | 6.683 | 9.0091 | 7.3386 |
| s11_fingers | <= -8.0 dB | -9.6893 | -10.008 | -9.5495 | -10.116 | -9.5264 |
| nf_high_fingers | <= 4.0 dB | 1.8133 | 2.161 | 1.6797 | 1.93 | 1.433 |
| stability_fingers | >= 1.0  | 1.0014 | 1.0021 | 1.0016 | 1.0011 | 1.0009 |
| stability_package_fingers | >= 1.0  | 1.0013 | 1.002 | 1.0016 | 1.001 | 1.0008 |

### The drawn leaves, merged

`signoff/lna_drawn.toml`: DRC 0 and LVS match for the four cells, one row on each.

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| core_s21_high | >= 10.0 dB | 14.272 | 14.768 | 13.748 | 14.369 | 13.342 |
| gate_network_nf | <= 4.0 dB | 1.5666 | 1.8591 | 1.3693 | 1.7397 | 1.2354 |
| mirror_startup | <= 300.0 ns | 20.844 | 59.72 | 63.775 | 27.305 | 29.762 |
| power_down_current | <= 2.0 uA | 0.0032415 | 0.0086882 | 8.1795e-05 | 0.12601 | 0.0018857 |

Supply current in the same run (`current`, extracted layout, merged, the gate-level sequencer on the same
supply): high mode 7.15 mA (tt), 4.08 mA (ss_cold), 11.42 mA (ff_hot); low mode 2.43 mA (tt), 1.40 mA
(ss_cold), 3.84 mA (ff_hot); power-down 0.81 µA at ff_hot. With the inductors' DC resistance at zero, high
mode 7.74 mA (tt), 4.36 mA (ss_cold), 12.51 mA (ff_hot). NF in low mode (printed, no row) is 2.20 dB at tt and
2.59 dB at ss_hot. Power-down is averaged over one CLK cycle from the forced-off operating point with CLK
running, before EN rises; high and low mode over two cycles each, 340 ns after EN and 309 ns after MODE. With
the sequencer as the stock flow routed it (74 cells with its clock-tree, hold and port buffers, against 46
synthesised; no wire parasitics; `make current-routed` on commit 018973e, extracted layout, merged): 8.587 mW
and ratio 0.3398 at tt, power-down 0.025 µA at tt and 0.995 µA at ff_hot.

## Mismatch and range crossings

100 fixed-seed mismatch samples at tt (`make mc`, doc/mc.md, extracted layout, merged, on commit 7adc89e):
high-mode S21 13.81–14.76 dB (σ 0.176 dB), low-mode S21 8.421–10.24 dB, S11 -14.91 to -10.14 dB, mode ratio at
the operating point 0.3227–0.3502 (σ 0.00595); no sample misses a limit.

At the specification's range crossings (`make crossings`, doc/crossings.md, extracted layout, merged, on
commit 7adc89e: ss with best-case passives at −40 and 85 °C, ff with worst-case passives at 85 °C and
1.14 V and at −40 °C and 1.26 V) every row of the blocks' shortest benches is met: S21 ≥ 12.866 / 7.81 dB, S11
≤ -9.6959 dB, NF ≤ 1.8215 dB, μ ≥ 1.0009, start-up ≤ 77.264 ns, bias-path power-down current ≤ 0.11933 µA,
switch on-resistance ≤ 402.59 Ω.

## The model beside the transistors

The model (model/lna_model.sv) takes its parameters from block runs of the extracted leaves at each corner
(`model` bench: the core's Y matrix at each mode's bias, the tap, the gate and source trunks and wire loads,
Cin and Cex, the currents and the start-up) and is compared with the transistors' S21 at 2.44 GHz from the
same command. Same CI run, merged:

| corner | S21 high, model / transistors (dB) | S21 low, model / transistors (dB) | NF high, model (dB) | high-mode current, model (mA) | wake, model (ns) |
|---|---|---|---|---|---|
| tt | 14.67 / 14.73 | 9.91 / 9.96 | 2.10 | 7.20 | 218 |
| ss_hot | 15.08 / 15.07 | 10.44 / 10.48 | 2.51 | 7.13 | 218 |
| ss_cold | 14.13 / 14.14 | 8.87 / 8.89 | 1.83 | 4.12 | 218 |
| ff_hot | 14.73 / 14.87 | 10.38 / 10.47 | 2.32 | 11.54 | 218 |
| ff_cold | 13.81 / 13.89 | 8.82 / 8.87 | 1.67 | 6.86 | 218 |

The S21 error is at most 0.14 dB (row model_s21, limit 1 dB). The model's noise figure follows the sizing
script's formula and reads above the transistors' .noise (1.24–1.86 dB); no row compares it. Over every CNT,
both modes and 32 phases of EN against the clock, the model with the sequencer's RTL never lets READY rise
before the gain is within 1 dB (`make model-sweep`, doc/model_sweep.md, run on commit 7adc89e).

## Curves

From the tt runs of the same CI run (extracted layout, merged), drawn by
`python3 doc/plots.py build/signoff/lna "CI run of 660cc31"`:

![S21 and S11 in band](sparams.png)

![Noise figure](nf.png)

![Wake-up](wake.png)

Layouts of the four leaves (`make layout-png`):

![lna_core](layout_lna_core.png) ![bias_gen](layout_bias_gen.png)
![fast_charge](layout_fast_charge.png) ![power_down](layout_power_down.png)

## Integration

- **Supply bondwires.** The common mode is stable (μ ≥ 1 from 0.1 to 40 GHz, both two-ports and modes, every
  corner, both netlist forms) with 0.5 to 2 nH and 0.2 Ω in each of VDD and VSS, and with 0.3 nH in each run
  to an AC ground between blocks (rows stability, stability_package and their finger-by-finger twins). No
  other supply inductance was simulated.
- **RF bondwires.** The figures include 1 nH with 0.2 Ω in each RF lead. A package with other leads moves the
  input match: Lg (6.3 nH) and Cin are centred for 1 nH.
- **Decoupling.** On-chip, 4 × 9.6 pF behind 15 Ω of rsil damp the supply bondwires' resonance. Add package
  decoupling as usual; the stability figures were taken without it.
- **Common mode.** The pair is pseudo-differential with a 4 nH common-mode tail and an 18 Ω common-mode load
  at the output coils' joint. μ of the common-mode two-port is taken with 25 Ω common-mode terminations; a
  balun or antenna presenting a lossless common mode was not simulated.
- **Wiring between blocks.** VCAS is decoupled at the core (1.35 pF behind 18 Ω). The replicas sense the
  core's common source node through the SCM pin: route it to S_CM itself, not to VSS.
- **CLK.** 32 MHz with real edges; it must run while EN = 1. Timing of the sequencer is closed at the kit's
  slow and fast corners with a 5% derate (`make flow`).
- **CNT.** Values below 4 count 4. The wake-up time grows by 31.25 ns for each count above 4.
- **Supply ramp.** With EN tied to a supply that ramps over 1 µs, READY rises at 0.91 V, 152 ns before the
  gain is within 1 dB (`make supply-ramp`, doc/supply_ramp.md, extracted layout, merged, tt, on commit
  018973e). Hold EN low until the supply is up.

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

- The finger-by-finger form is the tighter one: its low-mode S21 at ss_cold is the least margin of any RF
  row (finger-by-finger table above).
- Inductors are lumped with a Q of 10; the kit has no inductor model. The current bench runs their DC
  resistance at their RF loss and at zero.
- The replica and the VCAS stack's copies are each 11 fingers in a diffusion of their own, with dummies,
  against the core's 22; the kit's model has no diffusion-edge parameters, so no simulation shows the
  systematic error that this puts on the 16:1 ratio.
- The bias generator's 1 µm wide sense resistors and the cascode gate's rsil run above the resistor model's
  default current density (ngspice warns); the kit sets no limit of its own.

