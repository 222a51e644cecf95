* RF harness shared by the small-signal and two-tone benches: lna_rf between the bench ports, behind the
* package bondwires, loaded by the next stage (mixer_load, LO held at DC: LOP at VDD, LON at VSS).
* EN and MODE_Q are held through their buffers; FC is held open (0) through its buffer (design review R8).
* .param modeq selects the mode (1 high, 0 low); noisy_load=0 makes the output port a noiseless load.
.include $ROOT/cells/lna_rf.spice
.include $ROOT/cells/ind_q10.spice
.include $ROOT/cells/mixer_load.spice
.include $ROOT/benches/ports.spice
.param modeq=1 noisy_load=1
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VFC FC 0 0
VMQ MQ 0 {modeq*vdd}
XDUT VDD 0 RFIN_P RFIN_N RFOUT_P RFOUT_N EN FC MQ BIAS_OK lna_rf
XBW PKG_P PKG_N RFIN_P RFIN_N bondwires
XPI VS PKG_P PKG_N rfport
XPO VO RFOUT_P RFOUT_N rfport noisy={noisy_load}
XMIX RFOUT_P RFOUT_N IFP IFN VDD 0 0 mixer_load
