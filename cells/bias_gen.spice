* Bias generator

* EN = 0 opens the start-up; with power_down forcing PGATE = VDD, NGATE = VSS and VB = VSS (the
* zero-current state) only leakage flows. FC and ENB have no device here: the interface carries them.
.subckt bias_gen VDD VSS EN ENB MODE_Q FC VB BIAS_OK PGATE NGATE VCAS SCM

* Reference, 46 uA a branch
* K = 4 in strong inversion keeps DIBL in MNB low. W and L twice the first cut's at twice its current:
* the pair's offset moved the core current by 2.2% sigma at 2 um x 2 um, under 1% now
XMNA NGATE NGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=4
XMNB PGATE NGATE NSRC VSS sg13_lv_nmos w=32u l=4u ng=16
* 3.6 kOhm at tt; sets the core current, 3.2 mA a side at tt
XRREF NSRC VSS VSS rppd w=2u l=27.75u
* Mirror's reference, 6 fingers of 2 um at L = 1 um, the units' kind: four times the first cut's finger
* area at twice its current took the pair from 5% to 1.8% sigma of the core current
XMPA NGATE PGATE VDD VDD sg13_lv_pmos w=12u l=1u ng=6
XMPB PGATE PGATE VDD VDD sg13_lv_pmos w=12u l=1u ng=6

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
* 55 fingers in high mode, 18 in low (unit 1 alone). Unit 2 is switched at the gate, so no switch is in a
* unit's current path.
XMU1 VB PGATE VDD VDD sg13_lv_pmos w=36u l=1u ng=18
XMU2 VB PGS VDD VDD sg13_lv_pmos w=74u l=1u ng=37

* Mode switch of units 2, 5 and 6
* 8 um each: near PGATE both halves conduct little at ss_cold, and at 1 um the switched units' gates
* (about 1 pF) followed PGATE 100 ns late after EN, holding VB and the high-mode current 15% low at 400 ns
XIMQ MQB MODE_Q VDD VSS sg13g2_inv_1
XMTN PGS MODE_Q PGATE VSS sg13_lv_nmos w=8u l=0.13u ng=8
XMTP PGS MQB PGATE VDD sg13_lv_pmos w=8u l=0.13u ng=8
XMOFF PGS MODE_Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* Replica of M1a
* W/8 of M1a in two segments of 11 fingers of 2 um: twice the first cut's area, at the same current density
* in both modes. At W/16 its offset moved the core current by 3.5% (high) and 5.1% (low) sigma at ss_cold.
* A second segment joined only in low mode cut the low mode's spread too, but the modes then had
* replicas apart and the mode ratio spread 0.008 sigma at tt; with one replica in both modes, 0.003.
* Each segment has its cascode, a copy of M2 with its gate at VDD, so the replica's drain sits near M1's:
* as a diode the replica ran 0.15 V more drain than M1 at ss_cold, 14% of current by DIBL. Gated at VCAS,
* the cascodes let VB rise to 1.12 V while VCAS charged after EN, and the low-mode wake missed at ss_cold.
XMR1 XR1 VB SR1 VSS sg13_lv_nmos w=22u l=0.13u ng=11
XMRC1 VB VDD XR1 VSS sg13_lv_nmos w=22u l=0.13u ng=11
XMR2 XR2 VB SR2 VSS sg13_lv_nmos w=22u l=0.13u ng=11
XMRC2 VB VDD XR2 VSS sg13_lv_nmos w=22u l=0.13u ng=11
* Sources return to the core's common source node SCM, so the tail's drop is no bias error. Each segment
* carries a sixteenth of a side's current through 30 Ohm = 16 x (the 1.3 Ohm source trunk + half of Ls's
* 1.23 Ohm loss): a coil's DC resistance lies between zero and its RF loss, and the current is centred.
XRS1 SR1 SCM VSS rsil w=1u l=3.05u
XRS2 SR2 SCM VSS rsil w=1u l=3.05u

* Cascode bias
* A stack of M1 and M2 copies at W/16 sets VCAS = VB + VGS(M2). Near VDD (ss_cold) the units run short of
* headroom and VCAS stops a little below VDD. W/44, 31 uA in low mode, charged VCAS too slowly after EN.
XMU4 VCAS PGATE VDD VDD sg13_lv_pmos w=18u l=1u ng=9
XMU5 VCAS PGS VDD VDD sg13_lv_pmos w=20u l=1u ng=10
XMU6 VCAS PGS VDD VDD sg13_lv_pmos w=20u l=1u ng=10
XMC2 VCAS VCAS XC VSS sg13_lv_nmos w=22u l=0.13u ng=11
XMC1 XC XC SC1 VSS sg13_lv_nmos w=22u l=0.13u ng=11
XRSC1 SC1 SCM VSS rsil w=1u l=3.05u
.ends bias_gen
