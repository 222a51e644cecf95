* current: supply current of lna_top, high, low and power-down
.include $ROOT/benches/top_harness.spice
.include $ROOT/build/rtl/lna_seq_gates.spice
Vs VS 0 dc 0
VENS ens 0 pwl(0 0 100n 0 100.1n {vdd} 2050n {vdd} 2050.1n 0)
VMODES modes 0 pwl(0 {vdd} 1050n {vdd} 1050.1n 0)
.control
set num_threads=1
tran 100p 2912.5n 0 1n
meas tran ihigh avg i(VDD) from=700n to=1012.5n
meas tran ilow avg i(VDD) from=1700n to=2012.5n
meas tran ipd avg i(VDD) from=2600n to=2912.5n
meas tran vsup avg v(VDD_PKG) from=700n to=1012.5n
let p_high_mw = -ihigh*vsup*1e3
let i_ratio = ilow/ihigh
let i_pd_ua = -ipd*1e6
let i_high_ma = -ihigh*1e3
let i_low_ma = -ilow*1e3
echo "p_high_mw = $&p_high_mw"
echo "i_ratio = $&i_ratio"
echo "i_pd_ua = $&i_pd_ua"
echo "i_high_ma = $&i_high_ma"
echo "i_low_ma = $&i_low_ma"
.endc
.end
