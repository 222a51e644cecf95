* RF path of Cerulean-wake
.subckt lna_rf VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN FC MODE_Q BIAS_OK
+ lg=6.3n ls=0.8n lcm=4n ld=3.7n cin_s=55u cex_s=8u cd1_s=25u cd2_s=34u rd_l=45u lwire=0 rdc=1

* Digital line buffers
XIEN1 ENB_I EN VDD VSS sg13g2_inv_1
XIEN2 EN_I ENB_I VDD VSS sg13g2_inv_1
XIFC1 FCB_I FC VDD VSS sg13g2_inv_1
XIFC2 FC_I FCB_I VDD VSS sg13g2_inv_1
XIMQ1 MQB_I MODE_Q VDD VSS sg13g2_inv_1
XIMQ2 MQ_I MQB_I VDD VSS sg13g2_inv_1

* Bias, gate-bias network, power-down
XBIAS VDD VSS EN_I ENB_I MQ_I FC_I VB BIAS_OK PGATE NGATE VCAS SCM_B bias_gen
XFC VB_F G_P G_N FC_I FCB_I VSS VDD fast_charge
XPD EN_I ENB_I G_P G_N VB VCAS PGATE NGATE VDD VSS power_down

* Runs between blocks
* Each AC ground that arrives through wiring gets the run's inductance, which the stability bench sets.
XWVB VB VB_F wire l={lwire}
XWVC VCAS VCAS_M wire l={lwire}
XWSC SCM_B S_CM wire l={lwire}

* Cascode gate decoupling at the core
* 1.35 pF behind 18 Ohm: with 0.3 nH in the run to power_down's 4.8 pF and no damping at the core, the
* cascodes' common mode fell to mu 0.994 at 15 GHz
XCVCL VCAS_M VSS cap_cmim w=30u l=30u
XRVC VCAS_M VCAS_C VSS rsil w=2u l=4u

* Core
* Trunk resistance, which the capacitance-only extraction leaves out (0.088 Ohm/sq on Metal3 and Metal4):
* gate 3 Ohm, four 0.3 um trunks in parallel and the collector fed at its middle; source 1.3 Ohm
XRGP G_P G_PC Rparasitic r=3
XRGN G_N G_NC Rparasitic r=3
XRSP S_PC S_P Rparasitic r=1.3
XRSN S_NC S_N Rparasitic r=1.3
XCORE G_PC G_NC S_PC S_NC D_P D_N VCAS_C VSS lna_core

* Input match
* Lg 6.3 nH, Cin 4.5 pF (55 um square). The kit gives the core 140 fF more gate capacitance per side
* finger by finger than merged, 300 MHz of input resonance: the match is centred between the two forms,
* which an input Q near 1.4 tolerates.
XLGP RFIN_P LG_P ind_q10 l={lg} rdc={rdc}
XLGN RFIN_N LG_N ind_q10 l={lg} rdc={rdc}
XCINP LG_P G_P cap_cmim w={cin_s} l={cin_s}
XCINN LG_N G_N cap_cmim w={cin_s} l={cin_s}

* Gate-source extension
* 0.1 pF across each Cgs damps the pair's common mode near 2.5 GHz (mu 0.99 at ff_hot without it)
XCEXP G_P S_P cap_cmim w={cex_s} l={cex_s}
XCEXN G_N S_N cap_cmim w={cex_s} l={cex_s}

* Source degeneration
* Ls 0.8 nH: Re Zin = wT Ls + losses, above 50 Ohm in high mode and below it in low mode
XLSP S_P S_CM ind_q10 l={ls} rdc={rdc}
XLSN S_N S_CM ind_q10 l={ls} rdc={rdc}

* Common-mode tail
* The package's VSS bondwire made the pair's common mode unstable (mu < 0 near 0.9 GHz). The tail carries
* no differential current and lowers the common-mode gain: 4 nH holds mu above 1 with 0.5 to 2 nH in each
* supply bondwire, where 2 nH did only up to about 1.2 nH. Loss in the tail made it worse. bias_gen's
* replicas sit on S_CM, so its drop is no bias error.
XLCM S_CM VSS ind_q10 l={lcm} rdc={rdc}

* Output tank
* Ld 3.7 nH centres the tank between the two netlist forms' drain capacitance; Rd 11.6 kOhm (rppd 1u x
* 45u) with the tap sets Q
XLDP LDC D_P ind_q10 l={ld} rdc={rdc}
XLDN LDC D_N ind_q10 l={ld} rdc={rdc}
* Common-mode load: the two coils' joint reaches VDD through 18 Ohm, which the differential signal does
* not see. It damps the common mode near 2-3 GHz, which the replicas' Kelvin return to S_CM made
* unstable; it costs 130 mV of the drains' headroom at tt.
XRLDC VDD LDC VSS rsil w=20u l=50u
XRDP VDD D_P VSS rppd w=1u l={rd_l}
XRDN VDD D_N VSS rppd w=1u l={rd_l}

* Capacitive tap
* Cd1 0.94 pF, Cd2 1.73 pF: the most low-mode gain at ss_cold finger by finger, with S11 below -9 dB
XCD1P D_P RFOUT_P cap_cmim w={cd1_s} l={cd1_s}
XCD1N D_N RFOUT_N cap_cmim w={cd1_s} l={cd1_s}
XCD2P RFOUT_P VSS cap_cmim w={cd2_s} l={cd2_s}
XCD2N RFOUT_N VSS cap_cmim w={cd2_s} l={cd2_s}

* Supply decoupling
* 38.4 pF behind 15 Ohm (rsil): undamped, it resonates with the supply bondwires at 0.5-1.2 GHz,
* where die VSS turns capacitive and the pair's common mode sees negative input resistance.
XRDEC VDD DEC VSS rsil w=4u l=7.5u
XCDEC1 DEC VSS cap_cmim w=80u l=80u
XCDEC2 DEC VSS cap_cmim w=80u l=80u
XCDEC3 DEC VSS cap_cmim w=80u l=80u
XCDEC4 DEC VSS cap_cmim w=80u l=80u

* Wire loads between blocks, which no drawn cell holds
* About 100 um of TopMetal1 to each of G, S and D, 0.1 fF/um; 30 fF to each output pin
XWLP LG_P VSS cparasitic c=10f
XWLN LG_N VSS cparasitic c=10f
XWGP G_P VSS cparasitic c=10f
XWGN G_N VSS cparasitic c=10f
XWSP S_P VSS cparasitic c=10f
XWSN S_N VSS cparasitic c=10f
XWDP D_P VSS cparasitic c=10f
XWDN D_N VSS cparasitic c=10f
XWOP RFOUT_P VSS cparasitic c=30f
XWON RFOUT_N VSS cparasitic c=30f
.ends lna_rf
