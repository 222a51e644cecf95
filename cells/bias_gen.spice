* bias_gen: constant-gm (beta-multiplier) reference on rppd with start-up, a PMOS mirror of three units
* of 9, 10 and 10 fingers (about 60, 67 and 67 uA at tt; the last two off when MODE_Q = 0), the
* diode-connected replica of one M1 that sets VB, and a replica stack of M1 and M2 that sets the cascode
* gate VCAS so that M1's drain sits at VB, as the replica's.
* Ports: VDD VSS EN ENB MODE_Q FC VB BIAS_OK PGATE NGATE VCAS
*   EN, ENB  enable and its complement (kit inverter buffers in lna_rf)
*   MODE_Q   1 = high mode: 3 units, 193 uA into the replica at tt (about 3.1 mA per M1); 0 = low mode:
*            the 9-finger unit alone, about 60 uA (a third of high mode, the mode ratio)
*   FC       fast-charge hold. The mirror follows MODE_Q only, also while FC = 1 (no all-units boost), so
*            VB's target during the hold is already the mode's final one and opening the switches moves
*            nothing (review case 1). FC does nothing in this block; the port stays for the fixed interface.
*   VB       replica gate = M1a/b gate bias (reaches the gates through Rb in fast_charge)
*   BIAS_OK  1 = reference running (start-up detector low), through a kit inverter
*   PGATE    PMOS gate line of reference and mirror: power_down pulls it to VDD while EN = 0
*   NGATE    NMOS gate line of the reference: power_down pulls it to VSS while EN = 0
*   VCAS     cascode gate of M2a/b = VB + VGS(M2) at the core's current density (power_down pulls it to
*            VSS while EN = 0 and holds its RF decoupling)
* EN = 0 opens the start-up's series switch; with power_down forcing PGATE = VDD, NGATE = VSS and VB = VSS
* (the zero-current state) nothing here draws more than leakage.
* ENB is not used inside (the interface carries it).
.subckt bias_gen VDD VSS EN ENB MODE_Q FC VB BIAS_OK PGATE NGATE VCAS

* ---- reference: 20 uA per branch at tt (40 uA in all) ----
* NMOS pair K = 4: 2 and 8 fingers of 1u x 2u. Long, narrow fingers put the pair in strong inversion:
* a larger drop on Rref and less DIBL in MNB, whose drain (PGATE) follows VDD. Supply sensitivity of
* the current from 1.02 to 1.26 V at ss_cold: 17% (24% with L = 0.5u).
XMNA NGATE NGATE VSS VSS sg13_lv_nmos w=2u l=2u ng=2
XMNB PGATE NGATE NSRC VSS sg13_lv_nmos w=8u l=2u ng=8
* Rref: rppd 1u x 30.5u (about 8 kOhm at tt), 20 uA per branch at tt from a length sweep (I ~ 1/R^2).
XRREF NSRC VSS VSS rppd w=1u l=30.5u
* PMOS pair 1:1, 3 fingers of 1u x 0.5u; MPB is the diode that defines PGATE. Same finger as the mirror
* units, so unit / branch = 10 / 3 fingers: 20 uA -> 66.7 uA per unit. L = 0.5u keeps PGATE's
* capacitance (36 fingers in all) near 0.3 pF, so the reference settles within a few ns of start-up
* (L = 1u fingers of 2u quadrupled that capacitance and lengthened the settling tail).
XMPA NGATE PGATE VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3
XMPB PGATE PGATE VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3

* ---- start-up: injects only while the reference is near zero current ----
* Detector: MDET (one finger of MNA's kind, a tenth of the reference current) against a weak pull-up
* (0.15u x 5u PMOS, gate at VSS: 0.7-1.9 uA over the corners). At zero current NGATE = 0 and VX = VDD:
* MST pulls PGATE towards VSS, which turns on the PMOS pair and the mirror; MPA's current lifts NGATE.
* Once MDET sinks more than the pull-up (about a tenth of the final current), VX falls to about 10 mV
* and MST is off (VGS about 10 mV at the operating point, at every corner): it injects only below
* the operating point. Pulling PGATE down was chosen over injecting from PGATE into NGATE, which
* tripped the detector before the PMOS side was on (110 ns at ss_cold, against 15 ns now).
XMPU VX VSS VDD VDD sg13_lv_pmos w=0.15u l=5u
XMDET VX NGATE VSS VSS sg13_lv_nmos w=1u l=2u ng=1
* MST, 1u x 0.13u, pulls PGATE down within about 1 ns. MEN, in series, opens the start-up path while
* EN = 0 (power_down holds PGATE at VDD then: no current through it).
XMST PGATE VX NST VSS sg13_lv_nmos w=1u l=0.13u
XMEN NST EN VSS VSS sg13_lv_nmos w=1u l=0.13u
* BIAS_OK = NOT VX: 0 in power-down and at zero current (VX = VDD), 1 once the reference runs.
XIOK BIAS_OK VX VDD VSS sg13g2_inv_1

* ---- mirror: 3 units of 1u x 0.5u fingers, about 60 uA each at tt ----
* Unit 1 (9 fingers) always on; units 2 and 3 (10 fingers each) only in high mode. With three equal units of
* 10 the mode ratio (sparam bench, supply current at the operating point) was 0.354-0.369 over the five
* corners against 0.30-0.37: in low mode VB is lower, so the unit's PMOS has more VSD and (L = 0.5 um)
* carries more. Unit 1 at 9 fingers (9/29 of the high-mode mirror instead of 10/30) centres the ratio. Units 2 and 3 are switched at the gate, not in the drain or source, so no switch
* stands in any unit's current path and the on units see no switch drop: their gate line PGS follows
* PGATE through a transmission gate when MODE_Q = 1 and is pulled to VDD (units off) when MODE_Q = 0.
XMU1 VB PGATE VDD VDD sg13_lv_pmos w=9u l=0.5u ng=9
XMU2 VB PGS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=10
XMU3 VB PGS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=10
XIMQ MQB MODE_Q VDD VSS sg13g2_inv_1
XMTN PGS MODE_Q PGATE VSS sg13_lv_nmos w=1u l=0.13u
XMTP PGS MQB PGATE VDD sg13_lv_pmos w=1u l=0.13u
XMOFF PGS MODE_Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- replica: one M1a at W/16, diode-connected; VB = its gate ----
* M1a = 176 fingers x 2 um, L = 0.13u (cells/lna_core.spice) -> 11 fingers x 2 um, L = 0.13u: at the same
* current density as M1, 200 uA (high) / 67 uA (low) here give 3.2 / 1.07 mA per M1 (R1: per side).
XMREP VB VB SREP VSS sg13_lv_nmos w=22u l=0.13u ng=11
* 32 x the tail inductor's 3.07 Ohm (M1 carries 32 x this current through it): VB follows the tail's drop
XRSREP SREP VSS VSS rsil w=1u l=12.8u

* ---- cascode bias: a replica stack of M1 and M2 at the same density, fed by three more mirror units ----
* The diode replica runs at VDS = VB (0.4-0.55 V over the corners). With the cascode gate at VDD, M1's
* drain would sit at VDD - VGS(M2), 0.53-0.78 V, and DIBL at L = 0.13 um made M1 carry 17% (high) and 39%
* (low mode) more than 16 x the replica: a mode ratio of 0.40. Here MC1 (W/16, diode: its gate and drain
* at the VB of this current) and MC2 above it (W/16 of M2, diode) make VCAS = VB + VGS(M2), so M1's drain
* is at VCAS - VGS(M2) = VB, as the replica's. Where VB + VGS(M2) comes near VDD (ss_cold) the units run
* short of headroom and VCAS stops a little below VDD: M1's drain then sits slightly below VB.
* Units 4-6 copy units 1-3 and their mode switching, so VCAS follows the mode with the density.
XMU4 VCAS PGATE VDD VDD sg13_lv_pmos w=9u l=0.5u ng=9
XMU5 VCAS PGS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=10
XMU6 VCAS PGS VDD VDD sg13_lv_pmos w=10u l=0.5u ng=10
XMC2 VCAS VCAS XC VSS sg13_lv_nmos w=22u l=0.13u ng=11
XMC1 XC XC SC1 VSS sg13_lv_nmos w=22u l=0.13u ng=11
XRSC1 SC1 VSS VSS rsil w=1u l=12.8u
.ends bias_gen
