* Next stage of the bias network

* Keep it wired as cells/lna_rf.spice, with the runs between blocks at zero length. The output tap and the
* mixer load only the drains, so they are left out.
.subckt next_stage G_P G_N VCAS S_CM VDD VSS
* Cascode gate decoupling at the core
XCVCL VCAS VSS cap_cmim w=30u l=30u
XRVC VCAS VCAS_C VSS rsil w=2u l=4u
* Core with its trunks
XRGP G_P G_PC Rparasitic r=3
XRGN G_N G_NC Rparasitic r=3
XRSP S_PC S_P Rparasitic r=1.3
XRSN S_NC S_N Rparasitic r=1.3
XCORE G_PC G_NC S_PC S_NC D_P D_N VCAS_C VSS lna_core
* Input network: Cin, Lg, bondwires, the 100 Ohm differential port (50 Ohm a side to ground)
XCINP LG_P G_P cap_cmim w=55u l=55u
XCINN LG_N G_N cap_cmim w=55u l=55u
XCEXP G_P S_P cap_cmim w=8u l=8u
XCEXN G_N S_N cap_cmim w=8u l=8u
XLGP RFIN_P LG_P ind_q10 l=6.3n
XLGN RFIN_N LG_N ind_q10 l=6.3n
XBW PKG_P PKG_N RFIN_P RFIN_N bondwires
XPI 0 PKG_P PKG_N rfport noisy=0
* Source degeneration and common-mode tail
XLSP S_P S_CM ind_q10 l=0.8n
XLSN S_N S_CM ind_q10 l=0.8n
XLCM S_CM VSS ind_q10 l=4n
* Drain loads
XLDP LDC D_P ind_q10 l=3.7n
XLDN LDC D_N ind_q10 l=3.7n
XRLDC VDD LDC VSS rsil w=20u l=50u
XRDP VDD D_P VSS rppd w=1u l=45u
XRDN VDD D_N VSS rppd w=1u l=45u
* Wire loads
XWLP LG_P VSS cparasitic c=10f
XWLN LG_N VSS cparasitic c=10f
XWGP G_P VSS cparasitic c=10f
XWGN G_N VSS cparasitic c=10f
XWSP S_P VSS cparasitic c=10f
XWSN S_N VSS cparasitic c=10f
XWDP D_P VSS cparasitic c=10f
XWDN D_N VSS cparasitic c=10f
.ends next_stage
