* Bias generator

* EN = 0 opens the start-up; with power_down forcing PGATE = VDD, NGATE = VSS and VB = VSS (the
* zero-current state) only leakage flows. FC and ENB have no device here: the interface carries them.
.subckt bias_gen VDD VSS EN ENB MODE_Q FC VB BIAS_OK PGATE NGATE VCAS SCM

* Reference, 23 uA a branch
* K = 4, L = 2 um: strong inversion keeps DIBL in MNB low (17% over 1.02-1.26 V at ss_cold)
XMNA NGATE NGATE VSS VSS sg13_lv_nmos w=2u l=2u ng=2
XMNB PGATE NGATE NSRC VSS sg13_lv_nmos w=8u l=2u ng=8
* 7.1 kOhm at tt: 17% more current than 8 kOhm, for the gain that the finger-by-finger netlist form needs
XRREF NSRC VSS VSS rppd w=1u l=27.5u
* Mirror's finger, 3 of 10: 75 uA a unit; L = 0.5 um keeps PGATE near 0.3 pF
XMPA NGATE PGATE VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3
XMPB PGATE PGATE VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3

* Start-up
* MDET against a 0.7-1.9 uA pull-up: VX falls once the reference carries a tenth of its current, so MST
* injects only below the operating point. MST pulls PGATE down rather than pushing current into NGATE,
* which tripped the detector before the PMOS side was on (110 ns at ss_cold).
XMPU VX VSS VDD VDD sg13_lv_pmos w=0.15u l=5u
XMDET VX NGATE VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMST PGATE VX NST VSS sg13_lv_nmos w=1u l=0.13u
* Opens the start-up in power-down
XMEN NST EN VSS VSS sg13_lv_nmos w=1u l=0.13u
* BIAS_OK, reference running
XIOK BIAS_OK VX VDD VSS sg13g2_inv_1

* Mirror into the replica
* Unit 1 at 9 fingers centres the mode ratio: in low mode VB is lower and the units carry more (0.354-0.369
* with three units of 10). Units 2 and 3 are switched at the gate, so no switch is in a unit's current path.
XMU1 VB PGATE VDD VDD sg13_lv_pmos w=9u l=0.5u ng=9
XMU2 VB PGS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=10
XMU3 VB PGS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=10

* Mode switch of units 2, 3, 5, 6
XIMQ MQB MODE_Q VDD VSS sg13g2_inv_1
XMTN PGS MODE_Q PGATE VSS sg13_lv_nmos w=1u l=0.13u
XMTP PGS MQB PGATE VDD sg13_lv_pmos w=1u l=0.13u
XMOFF PGS MODE_Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* Replica of M1a
* W/16 of M1a (11 fingers of 2 um): 224 / 75 uA give 3.6 / 1.2 mA per side
XMREP VB VB SREP VSS sg13_lv_nmos w=22u l=0.13u ng=11
* Sources return to the core's common source node SCM, so the tail's drop is no bias error whatever the
* inductors' DC resistance. 40 Ohm = 16 x (Ls's 1.23 Ohm at its RF loss + the 1.3 Ohm source trunk).
XRSREP SREP SCM VSS rsil w=1u l=4.5u

* Cascode bias
* A stack of M1 and M2 copies at W/16 sets VCAS = VB + VGS(M2), so M1's drain sits at VB as the
* replica's; with the cascode gate at VDD, DIBL gave M1 17% (high) and 39% (low) more current.
* Near VDD (ss_cold) the units run short of headroom and VCAS stops a little below VDD.
XMU4 VCAS PGATE VDD VDD sg13_lv_pmos w=9u l=0.5u ng=9
XMU5 VCAS PGS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=10
XMU6 VCAS PGS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=10
XMC2 VCAS VCAS XC VSS sg13_lv_nmos w=22u l=0.13u ng=11
XMC1 XC XC SC1 VSS sg13_lv_nmos w=22u l=0.13u ng=11
XRSC1 SC1 SCM VSS rsil w=1u l=4.5u
.ends bias_gen
