# Design notes: failures met, with cause and fix

Each entry: what failed, where it was seen (the run), its cause, and the fix.

## Bench formulas (R4)

- **Port resistors not at 290 K.** `benches/rfcheck.sp` at ss_hot gave the 3 dB pad an NF of 6.4 dB with the
  port resistors at `temp=16.85`. Cause: ngspice 45 takes a resistor's instance `temp` in its noise as an offset
  from tnom (27 C), so 16.85 gave 43.85 C at every corner (seen with a 100 Ohm load: inoise the same at .temp
  85, 16.85 and -40). Fix: `temp=-10.15` in `benches/ports.spice` (16.85 C at every corner); the known-answer
  rows `ka_pad_nf_db` hold it at each corner, so a change of ngspice shows.
- **Output load counted as device noise.** The same deck then read 6.0 dB. Cause: the output port's two 50 Ohm
  resistors added their own noise at the output; the noise factor takes a noiseless load. Fix: the output port
  is `rfport noisy=0` in the noise runs; the pad reads NF = 3.000 dB and S21 = -3.000 dB at tt, ss_hot and ff_cold.
- **`db()` of an exact match.** A 100 Ohm device gives S11 = 0 exactly and ngspice's `db` stops the run
  ("argument out of range"). Fix: S11 is `db(mag(...) + 1e-12)`, a -240 dB floor.

## Bias (bias_gen, power_down)

- **Replica drain-voltage error.** With the cascode gates at VDD, the diode replica ran at VDS = VB (0.4-0.55 V)
  while M1 sat at VDD - VGS(M2) (0.53-0.78 V); DIBL at L = 0.13 um made M1 carry 17% (high mode) and 39% (low
  mode) more than 16 x the replica (stand-in core, tt, scratch), a mode ratio of about 0.40 against 0.30-0.37.
  A cascode with its gate at VDD cannot sit on a diode-connected replica (its source would be above the
  diode's drain). Fix: a second replica stack in bias_gen, M1/16 and M2/16 both diode-connected and fed by
  three more mirror units, sets VCAS = VB + VGS(M2), so M1's drain sits at VB as the replica's; power_down no
  longer ties VCAS to VDD (it pulls VCAS down in power-down and holds its decoupling). Mode ratio then
  0.354-0.369 over the five corners (`sparam`, supply current at the operating point).
- **Mode ratio near its upper limit.** 0.354-0.369 with three equal mirror units. Cause: in low mode VB is
  lower, so the unit PMOS (L = 0.5 um) has more VSD and carries more. Fix: unit 1 (always on) at 9 fingers
  and units 2 and 3 at 10: 0.331-0.345 over the corners; `current` at tt: 0.338.
- **Start-up judged on a current that is meant to fall.** With the VCAS stack, bias_gen's whole supply
  current at ss_cold is 180 uA against 440 uA at tt, because the stack runs short of headroom there (VCAS
  stops 31 mV under VDD) as designed; judged against half of 440 uA, `startup` printed the run's length at
  ss_cold. Fix: the figure follows the current that the start-up must establish, the bias mirror's current
  into the replica (XMREP's drain current), against its 200 uA design value: 118 uA at ss_cold, start-up
  85 ns. The stack's current is printed apart (ibias_ua).
- **Planted replica fault of the plan moves power the wrong way.** A replica drawn at W_M1a/8 at the same
  mirror current sets a lower VB: the core current halves (2.09 mA against 3.74 mA per side at tt, stand-in
  core), so power_high cannot fail. The planted slip is the replica's width typed as its finger count
  (11u for 11 fingers: W_M1a/32), which doubles the core current.
- **Start-up detector tripped before the PMOS side was on** (110 ns at ss_cold): the start-up pushed current
  from PGATE into NGATE. Fix: MST pulls PGATE towards VSS through the EN switch (15 ns).
- **Slow settling tail on PGATE**: mirror and reference PMOS at L = 1 um put about 1 pF on PGATE. Fix: L = 0.5 um,
  about 0.3 pF.
- **Reference current moved 24% from 1.02 to 1.26 V** (DIBL in the wide NMOS whose drain follows VDD). Fix:
  NMOS at L = 2 um in strong inversion: 17%.
- **Fast-charge switch at 981 Ohm at ss_cold** with NMOS 10 um + PMOS 30 um: at ss_cold VB is 0.54-0.59 V, not
  the 0.63 V of the plan, and there the NMOS conducts more than the body-tied PMOS. Fix: NMOS 40 um + PMOS
  30 um (`ron`: 575 Ohm at ss_cold with the final bias_gen, 78 Ohm at tt).
- **Bias benches broke on bias_gen's new SCM port** (`signoff sim signoff/lna.toml startup` and `ron` after
  1022009: the decks instantiated bias_gen with eleven ports), and they loaded each gate with 2 pF and VCAS
  with 2 pF (review finding) where the real gate node is about 5 pF behind Cin, Lg and the port. Fix:
  benches/next_stage.spice, the real next stage as lna_rf wires it (Cin, Lg, bondwire and 50 Ohm port; the
  core through its gate and source trunks, Ls, the 4 nH tail and Ld; the VCAS network at the core), with
  bias_gen's SCM on its S_CM; the core's drains take their own ammeter, so i_pd_ua and ibias_ua stay the bias
  path's. The replica current is (V(SREP) - V(SCM)) over a calibration rsil 1u x 4.5u. Extracted leaves:
  start-up 17.6 / 20.6 ns at tt, 33.8 / 62.6 ns at ss_cold, 27.2 / 27.3 ns at ff_hot (EN / supply ramp);
  fc_ron 112, 497 and 47 Ohm.
- **Replica current 9% under its design value** (`startup` at tt: 224.35 uA against the 247 uA of bias_gen's
  comment; the core 6.79 mA, 3.4 mA a side against 3.95). Cause: the reference carries 23.3 uA (0.1665 V over
  the rppd's 7.135 kOhm), not 25 uA; shortening it from 8 kOhm raised the replica 16.6% over a6aa45d's
  192.4 uA (itself 3.8% under its 200 uA), not the 23% of a square law. The SCM return is not the cause:
  225.4 uA with SCM grounded. Fix: `startup` judges against 224 uA, the figure at tt, and bias_gen's
  comments give 224 / 75 uA and 3.6 / 1.2 mA a side.
- **The planted start-up fault passed at ss_cold** with the real loads (tests/faults/startup_open.patch,
  `startup --corner ss_cold` in a patched copy: 55.8 / 159.0 ns, met; the patch said 924.7 ns). Cause: with
  MODE_Q = 1, MST pulls PSTART and MTN passes it to the switched units' gates; MTP (on, MQB = 0) joins them to
  PGATE, so the reference starts anyway, and the units' gates then creep back to PGATE through MTP alone. At
  ss_cold MTP is too weak: the replica settles at 669 uA, three times its design, and stays within 5% of that
  over the run. At ss_hot it still creeps: 328.9 / 1179.3 ns, missed (tt 180.9, ff_hot 54.9, ff_cold 63.0 ns,
  met). With the old 2 pF loads (SCM grounded) the same copy misses at ss_cold too (608.6 ns): the catch rests
  on how fast a sub-threshold creep runs, which the load moves. Fix: the settling rule also prints the run's
  length for a final current above twice the design, so a bias that settles far above it fails too
  (clean-clone `.ci/run` of 660cc31: 1500 ns at ss_cold, 1179 ns at ss_hot).

## Sizing and the RF path

- **Tank Q of 3 with the script's Rd of 1.9 kOhm**: the cascode's output and the port load the drain more than
  the script models. Fix: Rd = 3.9 kOhm and the tap re-set on the bench (loaded Q 4.9-5.0).
- **Lg far above 7 nH when the match is sized on Cgs alone**: overlap and Miller Cgd dominate the gate
  capacitance at L = 0.13 um. Fix: the script counts Miller Cgd, the fast-charge switch (0.12 pF) and Cin;
  Lg lands at the 7 nH ceiling (no margin: recorded).

## Sequencer

- **READY 2 ns before the gain** (`wake` at tt and ss_cold, CNT = 4: READY at 186.8-188.8 ns, gain within 1 dB
  at 188.4-190.4 ns, so wake_ns printed the segment's length, 560 ns). Cause: with FC = 1 the closed switches
  tie both gates to VB and the gain is about 8 dB low; it can only settle after the switches open, and READY
  rose on the same edge. Fix: READY is a flip-flop that follows `done` one CLK cycle after FC falls; the
  gain settles 2 ns after the switches open (charge injection).
- **Default CNT.** `wake --corner ss_cold --at cnt=1,2,4`: CNT = 1 opens the switches before the gates are
  charged in high mode (READY 124-126 ns, gain settled 231-240 ns through Rb: a failed wake); CNT = 2 gives
  155.5-157.5 ns with the gain settled at 125-134 ns at all five corners. Default CNT = 2 (22 ns of margin at
  ss_cold, low mode).
- **Wakes failed at ss_cold on the drawn blocks** (`wake --corner ss_cold`, 4 of 5 wake-ups printed 560 ns;
  gain within 1 dB at 184-187 ns in high mode and 307-319 ns in low mode, READY at 155.5 ns). Cause: with
  Cin at 4.5 pF (re-centring on the extracted core) VB slews more slowly while FC ties both gates to it; at
  CNT = 2 the switches opened with VB still rising (0.497 V against 0.535 V final, low mode), VB then jumped
  up and the gates followed through Rb (Cin + Cgs, about 150 ns). A run with G, VB and VCAS saved showed it.
  Fix: the default hold is CNT = 4; the same run with CNT = 4 opens the switches at 187 ns with G within
  3 mV of VB, and the gain is within 1 dB at 190 ns (READY 218 ns). The mirror units are not switched on
  during FC: the gates would keep the high-mode VB when the hold ends in low mode.

- **READY before the gain at CNT 0 and 1** (`seq` bench around the model at tt, low mode, EN in the second
  half of a CLK cycle: 5 failures; `make model-sweep` before the fix: 22 of 1024 wakes). Cause: the hold
  max(CNT, 1) let the switches open 67-77 ns after EN, with the low-mode gate still slewing at 7.3 mV/ns.
  Fix: the hold counts max(CNT, 4) (rtl/lna_seq.sv), the count that the transistors need at ss_cold; a
  user's small CNT can no longer make READY promise a gain that is not there.
- **The model's bench ran 3.7 min** because each 0.25 ns step looked its parameters up by name. Fix: the
  step constants are read once; the `seq` bench runs in 7 s.
- **READY before the gain during a supply ramp** (`make supply-ramp`, tt, EN tied to a 1 us ramp): READY at
  756 ns with the supply at 0.91 V, gain within 1 dB of final at 871 ns. Cause: BIAS_OK reports the
  reference running, which it does well below the supply range. Not fixed; the datasheet asks for EN low
  until the supply is up. What a supply gate on BIAS_OK would need (scratch runs, extracted leaves, operating
  point and 2.40-2.48 GHz S21 with VDD stepped): the static gain is within 1 dB of its value at the corner's
  own supply down to 0.959 V (tt), 0.983 (ss_cold), 0.976 (ss_hot), 0.962 (ff_hot) and 0.950 V (ff_cold),
  so for any ramp speed the gate must trip between about 0.98 V and the lowest supply, 1.14 V less its own
  hysteresis and offset; the four-cycle hold after BIAS_OK lowers the bottom of that window to about 0.90 V
  for a 1 us ramp only. Three candidates, none drawn:
  - A two-threshold stack (diode NMOS over an rppd 0.5 x 20 um, NMOS detector against a long PMOS load)
    trips at 1.064 V (tt), 1.266 (ss_cold, never at its 1.14 V supply), 1.134 (ss_hot), 0.756 (ff_hot) and
    0.999 V (ff_cold): far outside the window.
  - A divider of VDD against VB (the replica's gate, which the bias generator has): VB at 1.04 V is 0.541 V
    (tt), 0.593 (ss_cold), 0.575 (ss_hot), 0.496 (ff_hot) and 0.511 V (ff_cold). A ratio of 1.85 places the
    trip at 1.00 V at tt, 1.097 at ss_cold and 0.918 V at ff_hot, before a comparator's offset: inside the
    1 us window, below the slow-ramp window at ff_hot and ff_cold, and 43 mV from the ss_cold supply. It
    needs a comparator and a divider switched off by EN in bias_gen and its layout; not built.
  - A weighted sum of the bias generator's own voltages as the reference (least squares over the five
    corners at 1.04 V): VB with NGATE spreads 0.91-1.08 V, VB with the mirror's VSG 0.91-1.07 V, all three
    0.96-1.05 V, above each corner's own 1 dB point but by only 3 mV (ff_hot), 9 mV (ss_cold) and 10 mV
    (ff_cold), with weights of -2.9, -3.8 and +7.6 that multiply each voltage's mismatch by up to 7.6 and a
    fit of three weights to five points. Mismatch of such a sum was not simulated.
  None of the three holds a margin at every corner: the gate needs a reference flat to about 5% over the
  corners, which the bias generator does not have. The row stays unmet; READY 116 ns early is its figure.
- **READY x in Icarus at start**: an edge-triggered reset misses a reset input that simply starts at 0. Fix:
  the bench drives EN and BIAS_OK from x to 0 at 0.5 ns; in d_cosim the outputs read 0 from t = 0 with EN low.
- **A d_cosim image that cannot be opened only warns** ("mismatched input counts") and holds the outputs at 0.
  Fix: the smoke deck checks the times of output changes, so it fails then.
- **ngspice lowercases a path in a .model line** (d_cosim sim_args). Fix: `make test-cosim` copies the image
  beside the deck and names it relatively; signoff links it into each run folder.
- **Sequencer leakage at ff_hot is 0.32 uA** (gate netlist, static CLK), over the plan's 0.2 uA share; leakage of
  ten flip-flops is about half. Not fixed: the whole IP's power-down current is 0.79 uA at ff_hot (`current`),
  inside the 2 uA limit.
- **The gain still crept after READY at ss_cold** (schematic, commit 363a156: 0.16 dB between 300 and
  560 ns). The saved-node run above traced it: the gates recovering through Rb after the switches opened
  on a VB that was still moving. CNT = 4 removes it (8.67-8.80 dB from 200 to 540 ns, low mode).

## Model

- **The textbook input network read up to 0.8 dB off** (`model` bench, -0.46 dB at tt high mode to +0.81 dB
  at ss_cold low mode, against a 1 dB row). Cause: most of Im Y11 does not reach the source (Miller Cgd,
  Cgb, the switch), and the loaded drain adds Miller charge through the cascode. Fix: the model solves the
  core's measured gate-source-drain Y matrix with the port network, Ls and the tap; the error is at most
  0.10 dB at every corner, and it reduces to Gm = wT / (2 w0 Rs) for an ideal device (tests/test_model.py).
- **A node named GND in a block deck** is ngspice's ground. Fix: renamed.
- **The square-law gm slope was 2.5-4 times below the simulated one.** Fix: the slope is measured 10 mV below
  the bias in the block run.
- **The model bench stopped at the new circuit** (`model` bench at tt after 06e1ce9: "lna_rf lacks sizes
  ['cex_s']", and behind it the block decks' bias_gen had one port fewer than the cell). Cause: Cex left
  lna_rf, bias_gen gained SCM, and the decks had neither the trunks, the cascode gate's MIM and rsil nor the
  wire loads. Fix: each block copy is wired as lna_rf (SCM on the copy's common source node, VCAS through the
  30 um MIM and the 2u x 4u rsil, the gate trunk between the gate-bias network and the core, the source trunk
  between the core and Ls); the Y matrix stays the core's own pins', and the model adds the gate trunk to the
  input loop behind the gate's wire load, the source trunk to the degeneration with the source's wire load
  across Ls, and the drain's wire load to the drain node. The bench reads the trunks and wire loads from
  lna_rf's element lines (both sides must agree) and the block run measures them at the corner. Error after
  the fix at most 0.047 dB (ff_hot), known answers for each element in tests/test_model.py.
- **`.param cnt` not found** (`model` bench, every corner, at the Icarus run). Cause: top_harness.spice's line
  became `.param cnt=4 rdc=1`, and the bench's pattern wanted cnt alone on its line. Fix: cnt is read among
  the assignments of the harness's .param lines; none, two or a value that is not a whole number fails.
- **The model bench stopped at the die** (`model` bench at tt after c0f3e22: "lna_rf lacks sizes ['cin_s',
  'cex_s', 'cd1_s', 'cd2_s', 'rd_l']", and behind it the wire loads that the bench read from lna_rf). Cause:
  lna_rf became lna_die with its coils and the core's trunks, and the block decks wired the four leaves
  themselves, which a listed die would hide. Fix: each block copy is lna_die with lna_rf's coils and trunks at
  its pins, and the AC run measures the die's Y matrix at LG, S, D and RFOUT of each side, switches open and
  closed; the model solves it with the source side, Ls, Ld, the port and the mixer's load. The die comes from
  cells/lna_die.spice while the netlist defines none, and the parameter file's first line says which. Error
  after the fix at most 0.013 dB (ss_hot, schematic die with extracted leaves), known answers for each
  element in tests/test_model.py.
- **The model's noise figure read 0.4-0.65 dB above .noise.** Cause: its channel term referred the drain
  noise to the input through gm alone, but the source's degeneration carries part of that current back
  through the gate loop (half of it at the match, so the term was four times too large). Fix: each noise
  source goes through the same node matrix as the signal. High mode at tt: 1.62 dB from the model against
  1.68 dB from the `noise` bench, both on the schematic die with extracted leaves.

## Flow

- **PDN-0185 at 30% utilisation**: the 52.9 um core was too narrow for the stock grid's TopMetal2 straps.
  Fix: 15% utilisation (about 78 x 76 um).
- **18 hold buffers for 11 flip-flops**: the 0.25 ns clock uncertainty applied to hold as well. Fix: 0.25 ns
  on setup, 0.05 ns on hold (jitter does not enter a same-edge check): 2 delay cells, fast hold slack 0.10 ns.
- **The platform reads the synthesis clock period from the SDC's `-period` literal**; a Tcl variable there
  would have read as 0. Fix: the period is given in flow/config.mk.
- **The routed netlist would not convert to SPICE**: the clock tree's load inverter has its output
  unconnected, so Yosys lists no direction for it, and rtl/yosys2spice.py took the pin for an open input.
  Fix: a pin's direction comes from the cell's module when the instance does not give it.

## CI time

- **`.ci/run` took 31-34 min on 8 cores** (clean-clone runs of 9db0a42, 3b4d3f0 and 947198d), over the
  30 min aim. The wake transient takes 15 min a corner (4.12 us of a 2.44 GHz tone, 25 ps steps), and signoff
  started it only after the 15 current runs (5 corners and 10 mismatch samples), 5 min each. Tried on the
  wake deck at tt, each beside the unchanged deck: a 50 ps step limit, 908 s against 901 s (the step is set
  by the tolerance, not the limit); reltol 1e-3, 568 s but the gain 0.21 dB low (15.171 against 15.379 dB;
  the model bench's small-signal S21 is 15.389 dB), so neither went in. A 5 ns step limit on the current deck
  stopped the transient at 67.5 ns.
- **The current deck's cost is the gate-level sequencer**: 2287 equations, 263 of 302 s in device loads at
  tt, about 370 accepted steps a CLK cycle in high mode and 220 in power-down. Fix: power-down is taken first,
  over one cycle from its forced-off operating point with CLK running, and high and low over two cycles each;
  817.5 ns in place of 1556 ns, 175 s a run in CI. Clean-clone CI of d5f8f08 against that of 9db0a42 (the
  1556 ns deck): tt 7.311 against 7.310 mW, ratio 0.3365 against 0.3367; ff_hot power-down 0.806 against
  0.803 uA. At ss_cold the high-mode current still rises about 0.5% over the next 300 ns (scratch run:
  3.448 mA 310 ns after EN, 3.463 mA 590 ns after), and the ratio there reads 0.3453 against 0.3447 on the
  1556 ns deck. signoff started the wake runs at 327 s in place of 633 s, and `.ci/run` took 24.5 min on 8 cores
  (spec 1226 s, faults 196 s).
- **The routed sequencer in `current` costs 1.6 times the run time** (227 s against 142 s at tt, one core):
  74 cells with the flow's clock-tree, hold and port buffers against 46. By the schedule of the d5f8f08 CI
  run the current runs would then hold back the wake runs by about 3 min and the replica fault by about
  2 min, and the flow would run once more in `make`, putting `.ci/run` near 30 min. CI keeps the synthesised
  netlist; `make current-routed` runs the routed one at tt and ff_hot: 7.315 mW, ratio 0.3369 (tt);
  power-down 0.025 uA (tt) and 0.995 uA (ff_hot) against 0.806 uA with the synthesised netlist.

## Package and common mode (R11)

- **Common mode unstable with the supply bondwires.** With 1 nH and 0.2 Ohm in VDD and in VSS, `stability`
  (schematic, tt) gave the common-mode two-port mu = -1.00 at 0.89 GHz in both modes, |S11cc| +1.4 dB and
  |S22cc| +1.7 dB; the differential two-port stayed at 1.002. Cause: the VSS bondwire is shared by the
  input's return and the output's, so the common-mode reverse isolation fell from -32 to -14 dB with about
  10 dB of common-mode gain; between 0.8 and 1.2 GHz the decoupling made die VSS capacitive, which is
  negative input resistance for a source-degenerated pair. With only the VSS bondwire the pair was unstable,
  with only the VDD one it was stable. Not enough alone (scratch runs at tt): 2-40 Ohm in series with the
  decoupling (best mu 0.51), the tap's Cd2 across the outputs instead of to VSS, both together (0.68), a
  resistor or an inductor in the common supply of the two Ld. Fix: a 2 nH common-mode tail (ind_q10) from the
  joined Ls to VSS, which the differential signal does not see, with the decoupling behind 15 Ohm (rsil):
  mu 1.0003-1.0026 over 0.1-40 GHz at the five corners; 2 to 4 nH and 10 to 30 Ohm all held.
- **The tail's DC drop moved the bias.** The tail's 3.07 Ohm carries both sides' current: 19 mV at M1's
  sources that the replica did not see. High-mode supply current fell from 6.06 to 4.99 mA at tt and the
  operating-point mode ratio rose to 0.372 (over 0.37). Fix: 98 Ohm (rsil 1u x 12.8u, 32 x 3.07 Ohm) under
  the source of the replica and of the VCAS stack's M1 copy: 6.08 mA, ratio 0.336.

## Extracted blocks

- **The extracted core detuned both resonances.** With lna_core, fast_charge and power_down extracted
  (about 110 fF on each drain, 72 fF on each gate), S21 at tt fell from 14.25 to 11.99 dB (high) and from
  9.68 to 7.40 dB (low); the output peak moved to 2.30 GHz. Fix: re-centred on the extracted netlists at
  tt, ss_cold and ff_cold: Ld 3.8 nH, Lg 6.5 nH, Cd1 26 um, Cd2 31 um, Rd 35 um (9 kOhm). Worst low-mode
  S21 6.90 dB at ss_cold (7.37 dB on the schematic before). Superseded by the merged netlist below.
- **Transients twentyfold slower on the extracted leaves.** Magic writes one transistor a finger: 736 PSP
  instances in lna_core, 871 in all, against 29 on the schematic. A 300 ns stretch of `current` took 213 s
  (125 s without the supply bondwires); the whole bench would have taken about 35 minutes a run. Fix:
  `make pex` merges parallel fingers (same nets, model, w and l) into one instance with ng = N and the summed
  junction areas (layout/merge_fingers.py, with tests), and both configurations simulate that netlist
  (`extracted`); signoff checks that it matches the schematic and keeps Magic's capacitance.
- **The re-centring above was done on the finger-by-finger netlist.** Simulated finger by finger, the core
  carries more gate capacitance than the kit's multi-finger form (signoff's note: up to 20%). On the merged
  netlist the S11 minima rose to 2.56 / 2.73 GHz and S11 was -6 dB at tt. Lg was already at its 7 nH
  ceiling, so a 0.1 pF MIM across each Cgs (lna_rf) lowers the resonance, with Cin 4.5 pF, Ld 4.05 nH, Cd1
  25 um, Cd2 38 um and Rd 25 um: S11 at most -12.5 dB, S21 at least 13.75 / 8.59 dB over the five corners
  (`signoff sim signoff/lna.toml sparam`, merged extracted leaves).
- **The crossings were judged on another netlist.** sweeps/crossings.toml had no `extracted` key, so
  signoff simulated its own finger-by-finger extraction; at tt that gave S21 12.3 / 7.6 dB and S11 -8.1 dB
  against 15.2 / 10.4 dB and -12.9 dB on the merged netlist, and ff, -40 C, 1.26 V with worst-case passives
  missed (low-mode S21 5.24 dB, S11 -7.49 dB). The cause is the kit's PSP model: one M1 as 176 one-finger
  instances has 498 fF of gate capacitance at 2.44 GHz, as one ng = 176 device 358 fF (a bare-device deck,
  tt, VGS 0.45 V). The kit's parameter file sets the outer fringe capacitance as cfrw = 2e-16 / ng (rfmode
  0), so each one-finger instance carries a whole finger's fringe while a 176-finger device carries one.
  Fix: the crossings and the mismatch run read build/pex like signoff/lna.toml; every crossing row is then
  met (doc/crossings.md). The merged form is the kit's multi-finger device as the schematic and the PCell
  give it; the 140 fF a side that the one-finger form adds stays an open sensitivity of the match (S11
  -8.1 dB at tt on that form), stated in the datasheet.
- **Start-up probed a device that the extraction renames.** `startup` read the replica's drain current as
  @n.xbga.xmrep...[ids]; on the extracted bias_gen (devices renumbered) the run gave no value. Fix: the
  replica current is V(SREP) over a calibration copy of its rsil in the bench, driven with 100 uA.
- **A control variable set inside a loop was empty.** `set x = $&v` inside ngspice's foreach/if left the
  mode ratio's reference empty. Fix: the ratio is taken after the loop from the two op plots.

## Layout

- **Fault builds failed at random** (clean-clone `.ci/run` of 3b4d3f0: two of four faults' `make layout pex`
  stopped in the kit's PCell library, FileNotFoundError on /tmp/rfnmos_code_pre.py). Cause: the library
  preprocesses its modules into fixed file names in the temporary folder and deletes them, and three fault
  copies drew bias_gen at once. Fix: each draw runs with a temporary folder of its own (Makefile); three
  concurrent draws in separate copies then passed.

- **Minimum metal area (M2.d, M3.d).** Small pads of stand-alone via stacks in lna_core (150 errors) and
  bias_gen. Fix: larger pads (0.4 x 0.4 um on Metal2).
- **Unequal coupling between the sides of the core.** Side A always took the lower trunk slot, so DN-VCAS
  was 43 fF against 16 fF for DP. Fix: the slot order alternates between row pairs; the extraction is now
  symmetric to the fF.
- **INP-INN and XA-XB coupling of 33 and 35 fF.** Neighbouring gate bars of opposite inputs. Fix: the two
  middle rows take the same pattern, with wider gate and channel spacing: 8.6 and 19.6 fF.
- **Metal1 area of a one-contact gate bar (M1.d)** in power_down. Fix: the bar is 0.1 um longer at each end.
- **Kit inverters on the n-well tie strip** in bias_gen: ContBar, Cnt.j and pSD errors and a parasitic pnp in
  LVS. Fix: the strip breaks around the inverters and is bridged on Metal1 at their VDD rail.
- **Buried-layer notch (NBL.b)** at that break: the deck grows nBuLay from large n-wells. Fix: a small
  nBuLay box in the break only; a larger one over the inverters' P+ made Magic extract a pnp.
- **EXTBlock slit (EXTB.b)** between the two replica resistors, 0.4 um apart. Fix: one EXTBlock box over
  their common length. (Gone with R12's resistors, each below its own device.)
- **Off-grid vias on bias_gen's SCM bar** (drc of `signoff run signoff/lna_drawn.toml --only drc,lvs`
  in the R12/R15 redraw: 132 Via1 and 396 Via2 off the 5 nm grid, 5 V1.a and 15 V2.a). Cause:
  kit.cut_array centres its cuts between the box's edges, and the bar's left end followed the
  resistor, centred below its device and off the 10 nm grid; some cuts rounded to 1 nm from 0.19 um.
  Fix: kit.snap; the bar's edges on a 10 nm grid, the resistors on the 5 nm grid.
- **Inverters' VDD through the n-well only** (same run: lvs "reaches the rest of its net only through
  the well or substrate" at the inverters, and one M1.b). Cause: with the XC trunk gone the block
  moved 0.6 um left, and the Metal1 bridge over the tie strip's break, 0.2 um into the strip, stopped
  0.03 um short of its Metal1: the ntap1 PCell insets its Metal1 by 0.07 to 0.24 um, with the strip's
  width. Fix: the bridge reaches 0.6 um into the strips.

## Robust to the die (R12-R17)

- **The Kelvin return made the common mode unstable near 2-3 GHz** (`stability`, extracted leaves, high
  mode, after the replicas' sources moved to S_CM: common-mode mu 0.954 at 2.52 GHz at ff_hot with 1 nH
  supply bondwires, 0.77 at 2.2-2.4 GHz at ss_hot and ff_hot with 0.5 nH). Cause: the replica on S_CM.
  Scratch runs with only its source resistor back on VSS were stable in all fifteen corner and package
  cases; a 2 kOhm and 2 pF filter between VB and the switches, a decoupled sense node (much worse: mu below
  0) and a larger or less damped VCAS MIM did not help. Fix: an 18 Ohm rsil from the two output coils'
  joint to VDD, a load that the differential signal does not see, and Cex (0.1 pF across each Cgs) back:
  mu at least 1.0008 over 0.1-40 GHz at 0.5, 1 and 2 nH, every corner, both netlist forms.
- **Loss in the tail made the common mode worse** (R17 scratch runs with 2 nH supply bondwires: 15 to 60 Ohm
  across the 2 nH tail gave mu from -0.01 to 0.97, 10 or 20 Ohm in series 0.74 to 0.95). Fix: a 4 nH tail
  and 38.4 pF of decoupling behind 15 Ohm, which held 0.5 to 2 nH before the Kelvin return; 2 nH held only to
  about 1.2 nH.
- **0.3 nH in the cascode gates' run** (`stability` at tt): without damping at the core, common-mode mu
  0.994 at 15 GHz. Fix: a 1.35 pF MIM at the core's cascode gates behind 18 Ohm of rsil: 1.0033.
- **Low-mode gain on the finger-by-finger form** (Magic's extraction of the core, fast_charge and
  power_down, ss_cold: 3.97 dB with the trunks, wire loads and Kelvin return in, against 6). No size of
  Cex, Lg, Ld, the tap, Rd or Ls in a sweep of 324 combinations on the merged form and 56 on both forms
  passed both forms at ss_cold with more than 0.44 dB to spare. Fix: 17% more bias current (the reference
  rppd 30.5 to 27.5 um), the replica's sense resistor copying the Ls and source-trunk drop (40 Ohm), then
  Lg 6.3 nH, Ld 3.7 nH, Cd2 34 um and Rd 45 um, centred between the forms: 6.68 dB at ss_cold finger by
  finger, the least margin of any RF row.
- **CI time of the wake transient** (one run at tt, the same machine). Gear at reltol 1e-3 had read the
  wake gain 0.21 dB low. Trapezoids at 1e-3: the first 760 ns of `wake` in 40 s against 153 s, settle and
  ready times to 0.01 ns, gain 15.419 dB against 15.379 dB (gear, 1e-4) and 15.389 dB (the model bench's AC
  S21); the whole `wake` 4.4 min against about 15, and all five corners passed in two clean-clone runs.
- **The current transient at trapezoids stopped at the supply bondwire** (clean-clone `.ci/run` and
  `signoff sim ... current` at every corner: "Timestep too small, trouble with node xsup.bvdd" near EN's
  rise, at ss_cold, at ss_hot and ff_cold with the coils' DC resistance at zero, and in mismatch samples;
  damping the trapezoids, xmu 0.4, moved the failures to other runs). At tt trapezoids at 1e-3 had given
  the same figures as gear at 1e-4 to 0.01% in 53 s against 167 s. Gear at 1e-3 ended the transient at
  44 ns with no error at ss_cold, and its windows read zero. Fix: trapezoids at 1e-4, which passed all
  twenty of CI's current runs and the six that had failed, with gear's figures to 0.002% in about three
  quarters of gear's time (clean-clone `.ci/run` of 018973e with gear: 107 CPU-minutes); the deck prints
  nothing when the transient ends short of its last window. With the sequencer's RTL in place of its gates
  the deck took 3 s, so the gates are 110 s of the 167; they stay, for the clocked logic's current (R5).

## The whole die (lna_die)

- **The gate runs landed on the cascode node** (first LVS of lna_die during drawing: Rb and the gate
  switches on the net of 180 cascode sources). Cause: the core's INP and XA bars were read from label
  positions printed to the nearest micron; INP is the bar at 4.6-5.2 um, XA the one at 5.5-6.0 um. Fix: the
  bars' spans taken from the labels' exact positions (`CORE_BARS` in layout/lna_die.py).
- **The N side's source and gate runs stopped short of their bars** (LVS: "port S_N lacks 1 sg13_lv_nmos
  source/drain"; DRC M4.b at the gate). Cause: the core's ABBA rows start the N side's bars 1.06 um (source)
  and 0.9 um (gate) higher than the P side's, and the extensions were drawn to the P side's ends. Fix: each
  extension overlaps both sides' bars. This slip is the planted fault `die_source_open`.
- **The decoupling squares were over the kit's MIM size** (DRC MIM.g: 5625 um2 at most a MIM, the four
  80 um squares 6400). Fix: each square drawn as two 40 x 80 um MIMs; each side's four behind its own 30 Ohm
  rsil, the same 38.4 pF behind 15 Ohm.
- **A buffer's output stub touched a bank line** (LVS: FCB_I and MQ_I one net). Cause: the Metal3 bank of
  control lines ran over the last buffer's output column. Fix: the buffer row 2 um further left, clear of
  the bank.
- **The two VDD pins were not joined** (LVS: "the port VDD is open"): each fed its own side. Fix: one
  TopMetal1 bar across the top, under the drain lanes.
- **The cmim PCell's top plate is not inset by a fixed amount** (DRC TM1.a and TM1.b at the decoupling
  bridges and the Cin link): 0.22 um on 8 um, 0.41 um on 55 um, 0.47 x 0.31 um on 40 x 80 um, -0.06 um on
  15 um. Fix: the plates are read from the PCell.
- **The input match moved on the finger-by-finger form** (`signoff sim signoff/lna_fingers.toml sparam` on
  the extracted die, Lg 6.3 nH: S11 -7.90 dB at ff_cold, -8.09 dB at ss_cold; merged, -10.52 dB). Cause: the
  drawn gate and Lg-side wiring (about 120 fF on each gate net and 46 fF on each LG net in the extraction,
  mostly Cin's Metal5 plate and the leaves' own) lowered both forms' input resonance, the merged one towards
  the band and the finger-by-finger one away from it. First fix, Lg 5.6 nH: S11 at most -9.49 dB finger by
  finger and -9.58 dB merged over the five corners.
- **Lg 5.6 nH made the common mode unstable with 2 nH supply bondwires** (clean-clone `.ci/run` of 6b31347,
  row stability_package: high-mode common-mode mu 0.9987 at 1.42 GHz, ss_hot, merged; finger by finger
  1.0022). Scratch runs at ss_hot and 2 nH: Lg 5.8 nH gave 1.0001, 5.9 nH 1.0008, 6.3 nH 1.0022. Lg 5.9 nH
  passed the five corners and three packages on both forms, but `make crossings` (e9d1409) then found the
  same mode at mu 0.9918 at 1.78 GHz at ff with worst-case passives, 1.14 V and 85 C, and Lg 6.3 nH gave
  only 0.9952 there. Ld 3.6 or 3.8 nH did not help (0.9939, 0.9896), a 3 nH tail made it worse (0.9678). Fix:
  a 5 nH tail (1.0021 at that crossing; 6 nH also 1.0021), with which Lg 5.8 nH holds mu at least 1.0008 at
  every corner and package on both forms and every crossing; S11 at most -9.05 dB finger by finger
  (ff_cold) and -10.21 dB merged, low-mode S21 6.33 dB finger by finger at ss_cold.

## Bias matching (R18, R19)

- **The bias current's spread fails low-mode gain at ss_cold** (`signoff sim signoff/lna_fingers.toml
  sparam --corner ss_cold --samples 4` on the die of ff8423b: low-mode S21 4.81 to 6.42 dB, 2 of 4 samples
  under 6 dB, the worst with 1.10 mA of low-mode supply current against 1.39 mA). Cause, from operating
  points of the sparam harness on the schematic with each device split into its fingers, the kit's
  mismatch on one group at a time (mm_ok = 0 on the rest), 40 to 60 fixed seeds at ss_cold, sigma of the
  core current in high / low mode: reference PMOS pair 5.0 / 5.0% (MPA 2.1%, MPB 3.3%: MPB is both the
  loop's diode and the mirror's reference), replica 3.5 / 5.1%, reference NMOS pair 2.2 / 2.3%, the core's
  own fingers 0.8 / 1.1%, mirror units 0.7 / 1.0%, the resistors 0.5%; all together 6.5 / 7.7%.
- **The replica sets the floor.** Its offset moves the core current by (gm/ID)·sigma(VT), with sigma(VT) =
  3.9 mV·um / sqrt(W·L) in the kit's card, and W fixed by the replica's current at M1's current density:
  halving it takes four times the replica's current. In low mode gm/ID is highest, so the low mode spreads
  most.
- **The merged netlist form overstates the length mismatch.** The kit draws one channel-length offset
  (sigma 2 nm) for each instance, whatever its width: a merged 176-finger M1 gets 1.5% of its length in one
  draw, 2.1% sigma of the high-mode core current at ss_cold against 0.8% finger by finger, and the merged
  11-finger replica likewise. The high-mode power at tt spreads 4.4% merged and 3.3% finger by finger
  with the same devices.
- **The diode replica runs more drain voltage than M1.** At ss_cold in high mode VB is 0.635 V while M1's
  drain sits at 0.485 V (VCAS is held below VDD by the units' headroom): by DIBL the core carried 14.5%
  less current than a cascoded copy gives at ss_cold and 9.4% less at tt, so the slow cold corner lost
  the most gain.
- **The cascodes first took their gates from VCAS** (`signoff sim signoff/lna.toml wake --schematic` at
  ss_cold: low-mode wake 560 ns, the run's length, and 15.5 dB of low-mode gain after READY). Cause: VCAS
  charges after EN from its own units, and until it is up the replica cannot sink the units' current, so VB
  rose to 1.12 V while FC joined it to the gates; with the VCAS stack at W/44 (31 uA in low mode) that took
  longer than the hold. Fix: the cascodes' gates at VDD and the VCAS stack back at W/16: wake 220 ns at
  ss_cold on the schematic.
- **A second replica segment joined only in low mode spread the mode ratio** (clean-clone `.ci/run` of
  5951c89, row mode_ratio_mismatch: 0.371 and 0.373 in two of ten samples at tt, the nominal 0.359). Cause:
  with one segment in high mode and two in low mode, each mode has a replica of its own and their offsets
  no longer cancel in the ratio: 0.008 sigma at tt in the scratch runs (40 seeds, merged), against 0.003
  with the same replica in both modes. The ratio had also been raised to 0.358 by taking the high mode
  down to 28 unit fingers to centre its power. Fix: the replica at W/8, both segments in both modes, with
  the VB units at 55 fingers in high mode; the larger replica also narrows the high-mode power's spread
  (2.6% sigma at tt merged against 3.9%), which centres the power at a mode ratio of 0.353.
- **The mode switch held the larger units back** (`signoff sim signoff/lna.toml current` at ss_cold,
  W/8 replica: 4.22 mW in high mode 340 ns after EN against 5.0 mW settled, and 13.05 dB of high-mode gain
  in `wake` against 14.0 dB before). Cause: the 1 um transmission gate between PGATE and PGS conducts little
  near PGATE at ss_cold, and with 57 unit fingers on PGS the switched units followed PGATE 100 ns late,
  so VB was still 7 mV low when FC opened and the gates then crept up through Rb. Fix: the gate's halves at
  8 um (a rerun of that deck: VB 2.5 mV from its value at 400 ns after EN already at 210 ns, against
  15.5 mV with the 1 um gate).
- **The matched bias made the common mode unstable with 2 nH supply bondwires** (clean-clone `.ci/run` of
  5951c89, row stability_package: high-mode common-mode mu 0.995 at 1.34 GHz, ss_hot, merged). Cause: the
  cascoded replica no longer loses current to DIBL, so at ss_hot the core runs 7% more current than before,
  with more common-mode gain. Fix: the tail at 6 nH (`signoff sim ... stability` at every corner and
  package on both forms: mu at least 1.0008); Lg 5.9 nH left it at 0.9957.
- **The current transient stopped at the supply bondwire again** (same run: "timestep too small" at
  xsup.bvdd 11 ns after EN, at ss_cold and in one tt sample). Fix: steps of at most 0.5 ns; at ss_cold that
  took 316 s of CPU against 394 s with gear at the same tolerance, with the same figures to 0.01%.
- **The fix as drawn** (`cells/bias_gen.spice`, `layout/bias_gen.py`): the reference at 46 uA a branch
  with MNA/MNB at L = 4 um, MPA/MPB and the mirror units at L = 1 um with 2 um fingers, the replica at W/8
  in two segments, each cascoded by a copy of M2 with its gate at VDD, the high mode on 55 unit fingers and
  the low mode on 18, and the replica's sense resistors centred between zero and the coils' RF loss.
  On the extracted die after Rd went (`signoff sim` of sparam and stability on both forms, every
  corner): low-mode S21 at ss_cold finger by finger 6.60 dB nominal and 6.25 to 7.00 dB over the 10
  samples of row s21_low_fingers_mc; high-mode power at tt with zero DC resistance 8.78 to 9.23 mW over
  the 10 samples of row power_high_dc0_mc; mu at least 1.0009.
- **Ten mismatch samples still reached 5.80 dB** (`signoff sim signoff/lna_fingers.toml sparam --corner
  ss_cold --samples 10` on the die with the W/8 replica: low-mode S21 6.40 dB nominal, 5.80 to 6.71 dB over
  the samples). Cause: at a low-mode current sigma near 4.5% the gain spreads about 0.27 dB, and two sigma
  took 0.6 dB off a margin of 0.4 dB. Fix: the drain resistors Rd (rppd 1 x 45 um, 11.7 kOhm from each
  drain to VDD) removed. Beside Ld's 570 Ohm of loss and the tapped port they took a twentieth of the
  tank's load and 0.34 dB of low-mode gain at ss_cold (schematic, split into fingers), and with them or
  without, mu stays at its least, 1.0009 at ff_cold (schematic).
- **No 1 dB of low-mode margin.** The low mode's gain at a matched input is fixed by its gm and the tank's
  load, and the tap is already at the low mode's optimum (the cascode's output resistance is far above
  the tank's 570 Ohm, so the best tap is the same in both modes). Past removing Rd, more gm needs more
  low-mode current, and the low-mode supply current is bounded by the mode
  ratio (at most 0.37, with the ratio's spread and corners to keep clear) times the high-mode current,
  which the power's three-sigma bound fixes. The margin of low-mode S21 at ss_cold finger by finger is
  0.6 dB.
- **The start-up benches lost the replica's current** (`make crossings` on da13ef8: row startup not
  measured, "no such vector" xbga.sr1). Cause: with both replica segments alike in both modes, SR1 and SR2
  are interchangeable, so the extraction gives their nets no names to read. The VCAS stack's source, which
  keeps its name, runs short of headroom at ss_cold and carried 23 uA there. Fix: the benches judge the
  core's own current (its drains' ammeter on the leaves, the Ls coils' current on the die), against its
  design of 6.4 mA at tt in high mode: at most 73.5 ns on the die (`signoff sim signoff/lna.toml startup`).
