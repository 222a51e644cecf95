Design review
=============

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1: replica at W/16 fed both sides' current, 15.9 mW at tt
     - high
     - Everything per side: replica W_M1a/16 at 200 uA
     - ``current`` p_high_mw (row power_high); fault ``replica_w32``
   * - R2: match sized on Cgs alone, low-mode S11 -4.5 to -7 dB
     - high
     - Resonate Cin with Cgs, Miller Cgd and the switch; minima either side of the band
     - ``tests/test_acm.py`` two-mode case; ``sparam`` s11_db per mode
   * - R3: model gain assumed a matched input, 2.2-2.9 dB off
     - high
     - Gm from the real Zin per mode
     - Row model_s21 (pending: the model is not built)
   * - R4: S11 plane, empty inoise_total, 50 Ohm source
     - high
     - S11 at PKG; NF from inoise_spectrum at 2.44 GHz over 100 Ohm at 290 K
     - ``rfcheck`` known answers (rows ka_r100_s11, ka_pad_s21, ka_pad_nf)
   * - R5: clocked sequencer in power-down, about 5.9 uA
     - high
     - Clock gated by EN at the root; ``current`` carries the gate-level sequencer
     - ``current`` i_pd_ua (row pd_current)
   * - R6: hold counted from EN, wake 590-650 ns at ss_cold
     - high
     - Hold counted from the synchronised BIAS_OK; default CNT from ``wake`` at ss_cold
     - ``wake`` wake_ns per mode and EN phase; ``make test-rtl``
   * - R7: start-up bench could not reach the zero-current state
     - high
     - Start from forced power-down and from a supply ramp; judged against 200 uA
     - ``startup`` time_ns (rows startup, mirror_startup); fault ``startup_open``
   * - R8: small-signal benches with FC undefined
     - medium
     - lna_rf with FC as a port, held open through its buffer
     - ``sparam`` prints fc_v and gate_vb_mv
   * - R9: MODE reached the mirror before the sequencer
     - high
     - MODE_Q from the sequencer, which sets FC and clears READY in one cycle
     - ``wake`` mode_ns (row mode_change); ``make test-rtl``
   * - R10: fast-charge switch off at ss_cold
     - high
     - PMOS with its well on VB plus NMOS 40 um
     - ``ron`` ron_ohm (row fc_ron); ``wake`` at ss_cold
   * - R11: common mode unstable with 1 nH on VDD and VSS, mu < 0 near 0.9 GHz
     - high
     - 2 nH common-mode tail from the joined sources; decoupling behind 15 Ohm; replica source
       resistors copy the tail's drop
     - ``stability`` mu_min, both two-ports and modes, 0.1-40 GHz (row stability)
   * - Second review 1: low-mode release at the high-mode gate voltage
     - high
     - Mirror follows MODE_Q during the hold too
     - ``wake`` in low mode
   * - Second review 2: a MODE change late in a hold got no hold
     - high
     - Any change of the synchronised MODE restarts the count with FC = 1
     - ``make test-rtl``; ``wake`` mode_ns
   * - Second review 3: no figure compared READY with the gain
     - high
     - ``benches/envelope.py`` fails a READY before the gain settles
     - ``tests/test_envelope.py``; ``wake`` wake_ns
   * - Second review 4: no reset after a supply ramp with EN high
     - medium
     - Synchroniser, counter and done reset while BIAS_OK is low
     - ``make test-rtl``; top_supply_ramp (pending until its bench lands)
   * - Second review 5: READY stays 1 up to three cycles after MODE changes
     - low
     - Stated in the pin table: ignore READY for three CLK cycles
     - ``make test-rtl``; ``wake`` mode_ns
   * - R12: the replicas copied a DC drop that only the inductor model had; with the inductors' DC
       resistance at 30% of their loss, 7.32 mA at tt and ratio 0.296 at ff_hot
     - high
     - The replica's and the VCAS stack's sources return to S_CM (Kelvin), each through 40 Ohm that copies
       the Ls and source-trunk drop; ``ind_q10`` has its own DC resistance (``rdc``)
     - ``current`` at rdc 1 and 0, every corner (rows power_high, mode_ratio, power_high_dc0,
       mode_ratio_dc0)
   * - R13: the match rested on the merged netlist form; finger by finger, low-mode S21 4.53 dB at
       ss_cold and S11 -7.91 dB at ff_cold
     - high
     - Match and tank centred between the two forms (Lg 6.3 nH, Ld 3.7 nH, Cd2 34 um, Rd 45 um), 17% more
       bias current; the drawn die's wiring in place of the wire loads, and Lg 5.8 nH for it
     - ``signoff/lna_fingers.toml``: sparam, noise, stability and startup on signoff's own finger-by-finger
       extraction of the die, every corner
   * - R14: stability rested on an ideal VCAS connection; 0.1 nH gave common-mode mu 0.89
     - high
     - 1.35 pF MIM at the core's cascode gates behind 18 Ohm of rsil, drawn beside fast_charge on the die;
       the runs to AC grounds are drawn (VB and VCAS about 135 um of Metal3 and Metal4 to bias_gen, the SCM
       sense 130 um of Metal3)
     - ``stability`` on the extracted die, every corner; the extraction has no inductance, so 0.3 nH in
       each run was simulated on the schematic wiring only (clean-clone CI of 37aaff8)
   * - R15: the replica's fingers sat at diffusion ends, unlike the core's
     - low
     - Replica and stack copies each one 11-finger device of the core's kind, 2-finger dummies at both ends
     - ``lna_drawn`` lvs and drc; no simulation shows the edge effect (the model has no SA/SB)
   * - R16: NF left out the gate and source trunks' resistance
     - low
     - Rparasitic of 3 Ohm (gate) and 1.3 Ohm (source) per side, from the drawn trunks at 0.088 Ohm/sq
     - ``noise`` and ``sparam`` (rows nf_high, nf_high_fingers)
   * - R17: the common mode was stable only near 1 nH of supply bondwire (mu 0.977 at 1.5 nH, ff_cold)
     - high
     - 4 nH tail (5 nH on the drawn die), 38.4 pF decoupling behind 15 Ohm, 18 Ohm common-mode load at the coils' joint, Cex
       0.1 pF
     - ``stability`` at 0.5, 1 and 2 nH, every corner, both forms (rows stability, stability_package,
       stability_fingers, stability_package_fingers)
   * - Die: the gate runs landed on the cascode node, the core's INP and XA bars read from rounded label
       positions
     - high
     - Bars taken from the labels' exact positions
     - ``lna_die`` lvs (signoff run signoff/lna_die.toml while drawing)
   * - Die: the N side's source and gate runs stopped short of the N bars, which start up to 1.06 um higher
     - high
     - Each extension overlaps both sides' bars
     - ``lna_die`` lvs; fault ``die_source_open``
   * - Die: the 80 um decoupling squares exceeded the kit's 5625 um2 a MIM
     - medium
     - Two 40 x 80 um MIMs a square, each side's four behind its own 30 Ohm
     - ``lna_die`` drc (MIM.g)
   * - Die: a buffer output stub touched the control bank (FCB_I on MQ_I); the two VDD pins were apart
     - high
     - Buffer row moved clear of the bank; one TopMetal1 bar joins the VDD pins
     - ``lna_die`` lvs
   * - Die: finger-by-finger S11 -7.90 dB at ff_cold with Lg 6.3 nH, from the drawn gate and Lg-side
       wiring (about 120 fF a gate net, 46 fF an LG net)
     - high
     - Lg 5.8 nH, the match centred between the forms again, and a 5 nH tail: with 4 nH, Lg 5.6 nH left
       the common mode at mu 0.9987 (ss_hot, 2 nH supply bondwires, CI of 6b31347) and 5.9 nH at 0.9918
       (crossing ff_hot_wcs_low, make crossings on e9d1409)
     - ``sparam`` and ``stability`` on both forms of the extracted die (rows s11, die_s11, s11_fingers,
       stability_package)
   * - R18: the bias current's mismatch fails low-mode S21 at ss_cold finger by finger (4.81 to 6.88 dB
       over 20 samples, 5 under 6 dB); the reference PMOS pair, the replica and the reference NMOS pair
       carry most of the spread
     - high
     - Reference at 46 uA a branch on longer devices, the mirror at L = 1 um, the replica cascoded and
       doubled in low mode: the low-mode core current spreads about 4% at ss_cold (doc/notes.md, bias
       matching)
     - Row s21_low_fingers_mc (signoff/lna_fingers.toml, 10 samples at ss_cold); ``make mc``
       (sweeps/mc_fingers.toml, 100 samples)
   * - R19: high-mode power with mismatch at zero DC resistance, 2 of 30 samples above 10 mW at tt
     - high
     - The bias spread of R18, the high mode on 28 unit fingers in place of 29 with the low mode's
       current kept, and the replica's sense resistor centred between zero and the coils' RF loss
     - Row power_high_dc0_mc (signoff/lna.toml, 10 samples at tt); ``make mc`` (100 samples, both forms)
   * - R20: the sizing script referred the drain noise through Rs + Zin, four times the channel term at a
       lossless match, and its test derived the answer with the same algebra
     - medium
     - The drain noise solved through the gate loop; the pick is the least NF at the budget current (176
       fingers, as drawn)
     - ``tests/test_acm.py``: the lossless closed form and ngspice ``.noise`` of the same network within
       0.1 dB at two inversion levels
   * - R21: datasheet put BIAS_OK 4 ns after EN; CNT comment said 0 means 1
     - low
     - The model's 11.5 ns at tt; values below 4 count 4
     - t_startup_ns of the model's tt run; the RTL's max(CNT, 4)
