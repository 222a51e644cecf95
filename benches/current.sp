* Supply current of lna_top
.include $ROOT/benches/top_harness.spice
.include $ROOT/build/rtl/lna_seq_gates.spice
Vs VS 0 dc 0
VENS ens 0 pwl(0 0 20n 0 20.1n {vdd} 1060n {vdd} 1060.1n 0)
VMODES modes 0 pwl(0 {vdd} 560n {vdd} 560.1n 0)
.control
set num_threads=1
tran 100p 1556.25n 0 1n

* Average over five CLK cycles once each state has settled
meas tran ihigh avg i(VDD) from=400n to=556.25n
meas tran ilow avg i(VDD) from=900n to=1056.25n
meas tran ipd avg i(VDD) from=1400n to=1556.25n
meas tran vsup avg v(VDD_PKG) from=400n to=556.25n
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
