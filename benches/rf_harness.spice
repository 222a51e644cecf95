* RF harness for small-signal benches
.include $ROOT/cells/lna_rf.spice
.include $ROOT/cells/ind_q10.spice
.include $ROOT/cells/lna_die.spice
.include $ROOT/cells/mixer_load.spice
.include $ROOT/benches/ports.spice
.param modeq=1 noisy_load=1 lsup=1n rdc=1

* Supply through the package, FC held open through its buffer (R8)
VDD VDD_PKG 0 {vdd}
XSUP VDD_PKG VDD VSS supply_pkg l={lsup}
VEN EN 0 {vdd}
VFC FC 0 0
VMQ MQ 0 {modeq*vdd}
XDUT VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN FC MQ BIAS_OK lna_rf rdc={rdc}
XBW PKG_P PKG_N RFIN_P RFIN_N bondwires
XPI VS VSC PKG_P PKG_N rfport_ct
XPO VO VOC RFOUT_P RFOUT_N rfport_ct noisy={noisy_load}
* common-mode EMFs at the ports' centre taps (stability)
VSC VSC 0 dc 0 ac 0
VOC VOC 0 dc 0 ac 0
XMIX RFOUT_P RFOUT_N IFP IFN VDD VSS VSS mixer_load
