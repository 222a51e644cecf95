* Top-level harness for transients
.include $ROOT/cells/lna_top.spice
.include $ROOT/cells/lna_rf.spice
.include $ROOT/cells/ind_q10.spice
.include $ROOT/cells/lna_die.spice
.include $ROOT/cells/mixer_load.spice
.include $ROOT/benches/ports.spice

* Supply, clock and pins through 100 Ohm, 100 ps edges
* Fast-charge hold: with CNT = 2 the switches opened while VB still slewed (low mode, ss_cold)
.param cnt=4 rdc=1
VDD VDD_PKG 0 {vdd}
XSUP VDD_PKG VDD VSS supply_pkg
VCLK clks 0 pulse(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCLK clks CLK 100
RENS ens EN 100
RMODES modes MODE 100
VC3 CNT3 0 {vdd*floor(cnt/8)}
VC2 CNT2 0 {vdd*(floor(cnt/4)-2*floor(cnt/8))}
VC1 CNT1 0 {vdd*(floor(cnt/2)-2*floor(cnt/4))}
VC0 CNT0 0 {vdd*(cnt-2*floor(cnt/2))}
XTOP VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN MODE CLK CNT3 CNT2 CNT1 CNT0 READY lna_top rdc={rdc}
XBW PKG_P PKG_N RFIN_P RFIN_N bondwires
XPI VS PKG_P PKG_N rfport
XPO 0 RFOUT_P RFOUT_N rfport
XMIX RFOUT_P RFOUT_N IFP IFN VDD VSS VSS mixer_load
