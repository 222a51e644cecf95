* Next stage of the bias network

* Keep it wired as cells/lna_rf.spice, with lna_die's values. The output tap, the mixer load and the
* supply decoupling load only the drains and VDD, so they are left out.
.subckt next_stage G_P G_N VCAS S_CM VDD VSS
* Cascode gate decoupling at the core
XCVCL VCAS VSS cap_cmim w=30u l=30u
XRVC VCAS VCAS_C VSS rsil w=2u l=4u
* Core
XCORE G_P G_N S_P S_N D_P D_N VCAS_C VSS lna_core
* Input network: Cin, Cex, the gate trunks, Lg, bondwires, the 100 Ohm differential port
XCINP G_P LG_P cap_cmim w=55u l=55u
XCINN G_N LG_N cap_cmim w=55u l=55u
XCEXP G_P S_P cap_cmim w=8u l=8u
XCEXN G_N S_N cap_cmim w=8u l=8u
XRGP LG_PC LG_P Rparasitic r=3
XRGN LG_NC LG_N Rparasitic r=3
XLGP RFIN_P LG_PC ind_q10 l=5.8n
XLGN RFIN_N LG_NC ind_q10 l=5.8n
XBW PKG_P PKG_N RFIN_P RFIN_N bondwires
XPI 0 PKG_P PKG_N rfport noisy=0
* Source trunks, degeneration and common-mode tail
XRSP S_P S_PC Rparasitic r=1.3
XRSN S_N S_NC Rparasitic r=1.3
XLSP S_PC S_CM ind_q10 l=0.8n
XLSN S_NC S_CM ind_q10 l=0.8n
XLCM S_CM VSS ind_q10 l=6n
* Drain loads
XLDP LDC D_P ind_q10 l=3.7n
XLDN LDC D_N ind_q10 l=3.7n
XRLDC VDD LDC VSS rsil w=20u l=50u
.ends next_stage
