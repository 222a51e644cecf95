* lna_rf: the whole RF path of Cerulean-wake (one instance holds both sides of the pair).
* RFIN -> Lg -> Cin -> gate; lna_core; Ls to VSS; Ld || Rd from VDD to the drain; capacitive tap
* Cd1 (drain to RFOUT) / Cd2 (RFOUT to VSS); bias_gen, fast_charge, power_down; kit inverters on every
* digital line into an analog block. Values from `python3 sizing/acm.py`, then set at tt on the
* .ac/.noise bench (see each line). MIM sides: C = 1.5 fF/um^2 x area + 40 aF/um x perimeter (tt).
* Needs: lna_core, bias_gen, fast_charge, power_down, ind_q10, sg13g2_inv_1 (kit stdcell spice).
.subckt lna_rf VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN FC MODE_Q BIAS_OK
+ lg=7.0n ls=0.8n lcm=2n ld=4.2n cin_s=45u cd1_s=25u cd2_s=42u rd_l=15u
* --- digital lines: two kit inverters each (true and complement from the same buffer chain)
XIEN1 ENB_I EN VDD VSS sg13g2_inv_1
XIEN2 EN_I ENB_I VDD VSS sg13g2_inv_1
XIFC1 FCB_I FC VDD VSS sg13g2_inv_1
XIFC2 FC_I FCB_I VDD VSS sg13g2_inv_1
XIMQ1 MQB_I MODE_Q VDD VSS sg13g2_inv_1
XIMQ2 MQ_I MQB_I VDD VSS sg13g2_inv_1
* --- bias, gate-bias network and power-down (ports as agreed)
XBIAS VDD VSS EN_I ENB_I MQ_I FC_I VB BIAS_OK PGATE NGATE VCAS bias_gen
XFC VB G_P G_N FC_I FCB_I VSS VDD fast_charge
XPD EN_I ENB_I G_P G_N VB VCAS PGATE NGATE VDD VSS power_down
* --- core
XCORE G_P G_N S_P S_N D_P D_N VCAS VSS lna_core
* --- input: Lg (ind_q10) and Cin (MIM, DC block) resonate the gate capacitance (about 0.7 pF with
* Miller Cgd and the fast-charge switch). Script: Lg 6.6 nH, Cin 2.6 pF, Ls 0.7 nH; set on the bench to
* Lg = 7.0 nH (the ceiling), Cin = 3.05 pF (45 um square), Ls = 0.8 nH: worst in-band S11 -16.2 dB
* high mode, -15.9 dB low mode at tt, S11 minima at 2.37 / 2.49 GHz (either side of the band)
XLGP RFIN_P LG_P ind_q10 l={lg}
XLGN RFIN_N LG_N ind_q10 l={lg}
XCINP LG_P G_P cap_cmim w={cin_s} l={cin_s}
XCINN LG_N G_N cap_cmim w={cin_s} l={cin_s}
* --- source degeneration: Ls sets Re Zin = wT*Ls + losses (about 55 Ohm high mode, 32 Ohm low)
XLSP S_P S_CM ind_q10 l={ls}
XLSN S_N S_CM ind_q10 l={ls}
* --- common-mode tail: 2 nH from the joined sources to VSS, no differential current through it. With the
* package's VSS bondwire the pair's common mode had mu < 0 near 0.9 GHz; this lowers its gain (3 mV of DC drop).
XLCM S_CM VSS ind_q10 l={lcm}
* --- output tank: Ld = 4.2 nH (script: 1.5 x the least Ld that reaches the gain) resonates the drain +
* tap capacitance; Rd = 3.9 kOhm (rppd 1 um x 15 um) sets the loaded Q to 4.9 (bench, drain/gate
* transfer); the script's 1.9 kOhm gave Q = 3 because the cascode output and port load the tank more
XLDP VDD D_P ind_q10 l={ld}
XLDN VDD D_N ind_q10 l={ld}
XRDP VDD D_P VSS rppd w=1u l={rd_l}
XRDN VDD D_N VSS rppd w=1u l={rd_l}
* --- capacitive tap: Cd1 = 0.94 pF (25 um square), Cd2 = 2.65 pF (42 um square) set the drain
* resistance and the gain (script 0.97 / 2.91 pF): S21 14.3-14.6 dB high, 10.0-10.1 dB low at tt
XCD1P D_P RFOUT_P cap_cmim w={cd1_s} l={cd1_s}
XCD1N D_N RFOUT_N cap_cmim w={cd1_s} l={cd1_s}
XCD2P RFOUT_P VSS cap_cmim w={cd2_s} l={cd2_s}
XCD2N RFOUT_N VSS cap_cmim w={cd2_s} l={cd2_s}
* --- supply decoupling: 2 x 9.6 pF MIM (80 um x 80 um) behind 15 Ohm
* Damp the decoupling's resonance with the supply bondwires (0.8-1.2 GHz): undamped, die VSS turns
* capacitive there and the pair's common mode sees negative input resistance.
XRDEC VDD DEC VSS rsil w=4u l=7.5u
XCDEC1 DEC VSS cap_cmim w=80u l=80u
XCDEC2 DEC VSS cap_cmim w=80u l=80u
* --- estimated wire loads on the RF nodes (until drawn)
XWGP G_P VSS cparasitic c=20f
XWGN G_N VSS cparasitic c=20f
XWLP LG_P VSS cparasitic c=10f
XWLN LG_N VSS cparasitic c=10f
XWSP S_P VSS cparasitic c=15f
XWSN S_N VSS cparasitic c=15f
XWDP D_P VSS cparasitic c=30f
XWDN D_N VSS cparasitic c=30f
XWOP RFOUT_P VSS cparasitic c=30f
XWON RFOUT_N VSS cparasitic c=30f
.ends lna_rf
