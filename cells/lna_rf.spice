* RF path of Cerulean-wake
.subckt lna_rf VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN FC MODE_Q BIAS_OK
+ lg=7.0n ls=0.8n lcm=2n ld=4.05n cin_s=55u cex_s=8u cd1_s=25u cd2_s=38u rd_l=25u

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
* Lg at its 7 nH ceiling, Cin 4.5 pF (55 um square)
XLGP RFIN_P LG_P ind_q10 l={lg}
XLGN RFIN_N LG_N ind_q10 l={lg}
XCINP LG_P G_P cap_cmim w={cin_s} l={cin_s}
XCINN LG_N G_N cap_cmim w={cin_s} l={cin_s}

* Gate-source extension
* The extracted core has less gate capacitance than the schematic's estimate: its S11 minima rose to
* 2.56 / 2.73 GHz. 0.1 pF across each Cgs brings them back either side of the band, with Lg held at 7 nH.
XCEXP G_P S_P cap_cmim w={cex_s} l={cex_s}
XCEXN G_N S_N cap_cmim w={cex_s} l={cex_s}

* Source degeneration
* Ls 0.8 nH: Re Zin = wT Ls + losses, about 55 Ohm high mode, 32 Ohm low
XLSP S_P S_CM ind_q10 l={ls}
XLSN S_N S_CM ind_q10 l={ls}

* Common-mode tail
* The package's VSS bondwire made the pair's common mode unstable (mu < 0 near 0.9 GHz). This 2 nH
* carries no differential current and lowers the common-mode gain; bias_gen's replicas copy its 19 mV drop.
XLCM S_CM VSS ind_q10 l={lcm}

* Output tank
* Ld 4.05 nH centres the tank on the extracted drain; Rd 6.5 kOhm (rppd 1u x 25u) with the tap sets Q
XLDP VDD D_P ind_q10 l={ld}
XLDN VDD D_N ind_q10 l={ld}
XRDP VDD D_P VSS rppd w=1u l={rd_l}
XRDN VDD D_N VSS rppd w=1u l={rd_l}

* Capacitive tap
* Cd1 0.94 pF, Cd2 2.17 pF: low-mode gain at ss_cold with S11 below -12 dB at tt, ss_cold, ff_cold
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
