* fast_charge: gate-bias resistors Rb from VB to each M1 gate, each bridged by a switch that is closed
* while FC = 1 (the hold), so that VB's mirror current charges the gates directly instead of through Rb.
* Ports: VB GP GN FC FCB VSS VDD
*   FC, FCB  hold and its complement (kit inverter buffers in lna_rf)
*   VDD      not used by any device here (kept for the fixed interface)
* Rb: 30 kOhm rppd per side (0.5u x 57u; 29 kOhm at res_typ, 32 at res_wcs, from the ron bench). A larger
* Rb adds less noise at the gate (current noise 4kT/Rb: the noise budget's 0.01 of F - 1 at 20 kOhm
* scales to about 0.007 at 30 kOhm; not yet simulated) but slows the settling of what the switches
* leave on the gates when they open (charge injection), with tau = Rb (Cin + Cgs), about 60 ns at 2 pF:
* 30 kOhm keeps that tau inside the wake budget's settling term.
.subckt fast_charge VB GP GN FC FCB VSS VDD
XRBP VB GP VSS rppd w=0.5u l=57u
XRBN VB GN VSS rppd w=0.5u l=57u
* Switch, sized at ss_cold in high mode (1.14 V, -40 C, highest VB: 0.54 V with this bias_gen), by the
* ron bench: PMOS 30u (6 fingers of 5u) with its n-well on VB (no body effect: VSG = VB) in parallel
* with NMOS 40u (8 fingers of 5u). At VB = 0.54 V the NMOS (VGS = 0.6 V with 0.54 V of body bias)
* still carries more than the PMOS: NMOS 10u + PMOS 30u gave 0.98 kOhm, NMOS 40u alone 0.50 kOhm,
* both as here 0.40 kOhm (60 ohm at tt): tau = Ron x 2 pF is 1 ns or less.
* Capacitance that the switch adds on each gate node (ac at 2.44 GHz, FC = 0, tt): 36 fF (Rb and the
* power-down pull-down add 4 fF more); it counts in the input resonance. The PMOS n-well's own junction
* sits on VB, not on the gate.
XSPP GP FCB VB VB sg13_lv_pmos w=30u l=0.13u ng=6
XSPN GN FCB VB VB sg13_lv_pmos w=30u l=0.13u ng=6
XSNP GP FC VB VSS sg13_lv_nmos w=40u l=0.13u ng=8
XSNN GN FC VB VSS sg13_lv_nmos w=40u l=0.13u ng=8
.ends fast_charge
