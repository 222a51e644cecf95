* RF path of Cerulean-wake
.subckt lna_rf VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN FC MODE_Q BIAS_OK
+ lg=6.5n ls=0.8n lcm=2n ld=3.8n cin_s=45u cd1_s=26u cd2_s=31u rd_l=35u

* Digital line buffers
XIEN1 ENB_I EN VDD VSS sg13g2_inv_1
XIEN2 EN_I ENB_I VDD VSS sg13g2_inv_1
XIFC1 FCB_I FC VDD VSS sg13g2_inv_1
XIFC2 FC_I FCB_I VDD VSS sg13g2_inv_1
XIMQ1 MQB_I MODE_Q VDD VSS sg13g2_inv_1
XIMQ2 MQ_I MQB_I VDD VSS sg13g2_inv_1

* Bias, gate-bias network, power-down
XBIAS VDD VSS EN_I ENB_I MQ_I FC_I VB BIAS_OK PGATE NGATE VCAS bias_gen
XFC VB G_P G_N FC_I FCB_I VSS VDD fast_charge
XPD EN_I ENB_I G_P G_N VB VCAS PGATE NGATE VDD VSS power_down

* Core
XCORE G_P G_N S_P S_N D_P D_N VCAS VSS lna_core

* Input match
* Lg 6.5 nH, Cin 3.05 pF (45 um square): S11 minima either side of the band with the extracted core
XLGP RFIN_P LG_P ind_q10 l={lg}
XLGN RFIN_N LG_N ind_q10 l={lg}
XCINP LG_P G_P cap_cmim w={cin_s} l={cin_s}
XCINN LG_N G_N cap_cmim w={cin_s} l={cin_s}

* Source degeneration
* Ls 0.8 nH: Re Zin = wT Ls + losses, about 55 Ohm high mode, 32 Ohm low
XLSP S_P S_CM ind_q10 l={ls}
XLSN S_N S_CM ind_q10 l={ls}

* Common-mode tail
* The package's VSS bondwire made the pair's common mode unstable (mu < 0 near 0.9 GHz). This 2 nH
* carries no differential current and lowers the common-mode gain; bias_gen's replicas copy its 19 mV drop.
XLCM S_CM VSS ind_q10 l={lcm}

* Output tank
* Ld 3.8 nH centres the tank on the extracted drain; Rd 9 kOhm (rppd 1u x 35u) with the tap sets Q
XLDP VDD D_P ind_q10 l={ld}
XLDN VDD D_N ind_q10 l={ld}
XRDP VDD D_P VSS rppd w=1u l={rd_l}
XRDN VDD D_N VSS rppd w=1u l={rd_l}

* Capacitive tap
* Cd1 1.02 pF, Cd2 1.45 pF: the most low-mode gain at ss_cold that keeps S11 below -13 dB
XCD1P D_P RFOUT_P cap_cmim w={cd1_s} l={cd1_s}
XCD1N D_N RFOUT_N cap_cmim w={cd1_s} l={cd1_s}
XCD2P RFOUT_P VSS cap_cmim w={cd2_s} l={cd2_s}
XCD2N RFOUT_N VSS cap_cmim w={cd2_s} l={cd2_s}

* Supply decoupling
* 19.2 pF behind 15 Ohm (rsil): undamped, it resonates with the supply bondwires at 0.8-1.2 GHz,
* where die VSS turns capacitive and the pair's common mode sees negative input resistance.
XRDEC VDD DEC VSS rsil w=4u l=7.5u
XCDEC1 DEC VSS cap_cmim w=80u l=80u
XCDEC2 DEC VSS cap_cmim w=80u l=80u

* Wire loads between blocks, which no drawn cell holds
XWLP LG_P VSS cparasitic c=10f
XWLN LG_N VSS cparasitic c=10f
XWOP RFOUT_P VSS cparasitic c=30f
XWON RFOUT_N VSS cparasitic c=30f
.ends lna_rf
