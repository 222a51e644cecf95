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
@@DIE_SIZE@@
The core sits low on the vertical axis with fast_charge and power_down above it. The sources go straight
down to the bottom edge and the drains run up TopMetal2 lanes to the top edge, beside VDD spines. Each Cin
stands beside the core with its Lg pin on the side edge, and the decoupling fills the side columns. The RF
runs of the two halves are mirror images about the axis, wire for wire. bias_gen and the line buffers sit at
the lower left and their lines rise in a Metal3 bank beside the P side's lane, so more of them cross under
the P side's gate run than under the N side's:
@@ASYM_TEXT@@
The LEF abstract is `make lef` (build/lef/lna_die.lef); the table below is
`python3 doc/pins.py build/gds/lna_die.gds lna_die`, with coordinates from the die's lower-left corner.

@@PIN_TABLE@@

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
reference reports BIAS_OK once it carries about a tenth of its current, @@STARTUP_MODEL@@ ns after EN at tt
(the model's block run). After two synchroniser stages the sequencer counts CNT cycles, opens the
switches (FC = 0) and raises READY one cycle later. The cycle between FC falling and READY rising lets the
gates settle after the switches' charge injection.

```
 CLK    _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
 EN     __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 BIAS_OK ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   (@@STARTUP_MODEL@@ ns after EN at tt)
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

From the clean-clone `.ci/run` of commit @@COMMIT@@, where `signoff run` ended @@VERDICTS@@. Each cell is
the worst value at that corner (a row printed per mode, per wake-up or per package gives its worst); the
tables are written by `python3 doc/corners.py build/signoff/NAME/spec/values.csv signoff/NAME.toml`. Corners:
tt 1.20 V 27 °C; ss_hot 1.14 V 85 °C and ss_cold 1.14 V −40 °C with worst-case passives; ff_hot 1.26 V 85 °C
and ff_cold 1.26 V −40 °C with best-case passives.

### The whole circuit, merged

`signoff/lna.toml`, the extracted die, merged. The model rows come from the model, the seq and flow rows
from the RTL and the routed sequencer; iip3_high and s11_stretch are stretch rows, ka_* known-answer decks.
stability holds 1 nH in each supply bondwire, stability_package 0.5 and 2 nH. power_high and mode_ratio take
the inductors' DC resistance at their RF loss, the rows ending in _dc0 at zero.

@@LNA_TABLE@@

@@LNA_EXTRA@@

S-parameters at the package plane (S11, S12) and the output pins (S21, S22), the worst over 2.40–2.48 GHz,
from the `sparam` runs of the same configuration. S22 and S12 are printed figures with no row. S22 is taken
against the 100 Ω port with the mixer's quad left on the output, as the mixer is the stage this port faces.
The capacitive tap is sized for gain into the mixer, not for a 100 Ω output match, so S22 is poor; match the
mixer to it with these figures.

@@SPARAM_TABLE@@

### The die

`signoff/lna_die.toml`: DRC 0, LVS match, extraction and the LEF abstract of the die, and the locked row
on it, merged. The planted fault `die_source_open` (the source runs stopping short of the N side's bar)
failed lvs.

@@DIE_TABLE@@

### The whole circuit, finger by finger

`signoff/lna_fingers.toml`, signoff's own extraction of the die, finger by finger: the die's locked row, the
whole circuit's RF rows and the bias start-up.

@@FINGERS_TABLE@@

### The drawn leaves, merged

`signoff/lna_drawn.toml`: DRC 0 and LVS match for the four leaves, one row on each, and the fast-charge
switch's on-resistance on fast_charge.

@@DRAWN_TABLE@@

@@CURRENT_TEXT@@

## Mismatch and range crossings

100 fixed-seed mismatch samples (`make mc`, doc/mc.md, the extracted die, on commit @@MC_COMMIT@@). At tt,
merged: @@MC_TEXT@@ At ss_cold, finger by finger: @@MC_FINGERS_TEXT@@

At the specification's range crossings (`make crossings`, doc/crossings.md, the extracted die and leaves,
merged, on commit @@CROSS_COMMIT@@: ss with best-case passives at −40 and 85 °C, ff with worst-case passives
at 85 °C and 1.14 V and at −40 °C and 1.26 V) every row of the blocks' shortest benches is met:
@@CROSS_TEXT@@

## The model beside the transistors

The model (model/lna_model.sv) takes its parameters from block runs of the extracted die at each corner
(`model` bench): the die's Y matrix at its LG, S, D and RFOUT pins in each mode, with the fast-charge switches
open and closed, the mixer load, the trunks, the currents, the drain noise and the start-up. It solves them
with Lg, Ls, Ld, the bondwires and the ports, and is compared with the transistors' S21 at 2.44 GHz from the
same command. Same CI run, merged:

@@MODEL_TABLE@@

@@MODEL_TEXT@@ Over every CNT, both modes and 32 phases of EN against the clock, the model with the
sequencer's RTL never lets READY rise before the gain is within 1 dB (`make model-sweep`,
doc/model_sweep.md, on the parameters of commit @@SWEEP_COMMIT@@).

## Curves

From the tt runs of the same CI run (the extracted die, merged), drawn by
`python3 doc/plots.py build/signoff/lna "CI run of @@COMMIT@@"`:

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
- The finger-by-finger form is the tighter one: @@TIGHT_TEXT@@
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
