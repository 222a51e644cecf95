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

RESULTS

## Mismatch and range crossings

100 fixed-seed mismatch samples at tt (`make mc`, doc/mc.md, extracted layout): high-mode S21 14.82–15.61 dB
(σ 0.17 dB), low-mode S21 9.75–11.11 dB, S11 −18.3 to −12.6 dB, mode ratio at the operating point
0.321–0.351 (σ 0.006); no sample misses a limit.

At the specification's range crossings (`make crossings`, doc/crossings.md, extracted layout: ss with
best-case passives at −40 and 85 °C, ff with worst-case passives at 85 °C and 1.14 V and at −40 °C and
1.26 V) every row of the blocks' shortest benches is met: S21 ≥ 13.92 / 8.85 dB, S11 ≤ −12.32 dB, NF ≤ 1.72
dB, μ ≥ 1.0003, start-up ≤ 66.3 ns, bias-path power-down current ≤ 0.12 µA.

## The model beside the transistors

MODEL

## Curves

From the tt runs of the same CI run (extracted layout), drawn by `python3 doc/plots.py RUN LABEL`:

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
- **Supply ramp.** READY was seen rising before the supply had reached 90% of its value in a run of
  benches/supply_ramp.sp without the tone; a ramp with the tone has not run to completion. Hold EN low until
  the supply is up.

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
