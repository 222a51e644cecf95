* Cerulean-wake die
* Everything of lna_rf but its lumped inductors, as drawn by layout/lna_die.py. Lg, Ls, Ld and the
* common-mode tail connect at LG, S, S_CM, D and LDC.
.subckt lna_die VDD VSS LG_P LG_N S_P S_N S_CM LDC D_P D_N RFOUT_P RFOUT_N EN FC MODE_Q BIAS_OK
+ cin_s=55u cex_s=8u cd1_s=25u cd2_s=34u

* Digital line buffers
XIEN1 ENB_I EN VDD VSS sg13g2_inv_1
XIEN2 EN_I ENB_I VDD VSS sg13g2_inv_1
XIFC1 FCB_I FC VDD VSS sg13g2_inv_1
XIFC2 FC_I FCB_I VDD VSS sg13g2_inv_1
XIMQ1 MQB_I MODE_Q VDD VSS sg13g2_inv_1
XIMQ2 MQ_I MQB_I VDD VSS sg13g2_inv_1

* Bias, gate-bias network, power-down
* The replicas' sources return to S_CM, the pin where the two Ls coils and the tail meet (Kelvin).
XBIAS VDD VSS EN_I ENB_I MQ_I FC_I VB BIAS_OK PGATE NGATE VCAS S_CM bias_gen
XFC VB G_P G_N FC_I FCB_I VSS VDD fast_charge
XPD EN_I ENB_I G_P G_N VB VCAS PGATE NGATE VDD VSS power_down

* Cascode gate decoupling at the core
* 1.35 pF behind 18 Ohm where the run from power_down's 4.8 pF arrives: undamped, the cascodes' common
* mode fell to mu 0.994 at 15 GHz with 0.3 nH in that run
XCVCLP VCAS VSS cap_cmim w=15u l=30u
XCVCLN VCAS VSS cap_cmim w=15u l=30u
XRVC VCAS VCAS_C VSS rsil w=2u l=4u

* Core
XCORE G_P G_N S_P S_N D_P D_N VCAS_C VSS lna_core

* Input coupling
* Cin 4.5 pF, its Metal5 plate on the Lg side, away from the gate
XCINP G_P LG_P cap_cmim w={cin_s} l={cin_s}
XCINN G_N LG_N cap_cmim w={cin_s} l={cin_s}

* Gate-source extension
* 0.1 pF across each Cgs damps the pair's common mode near 2.5 GHz (mu 0.99 at ff_hot without it)
XCEXP G_P S_P cap_cmim w={cex_s} l={cex_s}
XCEXN G_N S_N cap_cmim w={cex_s} l={cex_s}

* Output load
* Common-mode load: the coils' joint reaches VDD through 18 Ohm, which the differential signal does not
* see. It damps the common mode near 2-3 GHz, which the replicas' Kelvin return made unstable.
* The tank has no Rd: an 11.7 kOhm rppd from each drain to VDD took a twentieth of the load beside Ld's
* loss and the tapped port, and 0.34 dB of low-mode gain at ss_cold.
XRLDC VDD LDC VSS rsil w=20u l=50u

* Capacitive tap
* Cd1 0.94 pF, Cd2 1.73 pF: the most low-mode gain at ss_cold finger by finger, with S11 below -9 dB
XCD1P D_P RFOUT_P cap_cmim w={cd1_s} l={cd1_s}
XCD1N D_N RFOUT_N cap_cmim w={cd1_s} l={cd1_s}
XCD2P RFOUT_P VSS cap_cmim w={cd2_s} l={cd2_s}
XCD2N RFOUT_N VSS cap_cmim w={cd2_s} l={cd2_s}

* Supply decoupling
* 38.4 pF behind 15 Ohm: undamped, it resonates with the supply bondwires at 0.5-1.2 GHz, where die VSS
* turns capacitive and the pair's common mode sees negative input resistance. Each side holds half behind
* 30 Ohm; the kit allows 5625 um2 a MIM.
XRDECP VDD DECP VSS rsil w=2u l=7.5u
XCDEC1 DECP VSS cap_cmim w=40u l=80u
XCDEC2 DECP VSS cap_cmim w=40u l=80u
XCDEC3 DECP VSS cap_cmim w=40u l=80u
XCDEC4 DECP VSS cap_cmim w=40u l=80u
XRDECN VDD DECN VSS rsil w=2u l=7.5u
XCDEC5 DECN VSS cap_cmim w=40u l=80u
XCDEC6 DECN VSS cap_cmim w=40u l=80u
XCDEC7 DECN VSS cap_cmim w=40u l=80u
XCDEC8 DECN VSS cap_cmim w=40u l=80u
.ends lna_die
