* Supply current of lna_top
.include $ROOT/benches/top_harness.spice
.include $ROOT/build/rtl/lna_seq_gates.spice
Vs VS 0 dc 0
* Power-down first, from its forced-off operating point with CLK running; then high, then low mode
VENS ens 0 pwl(0 0 40n 0 40.1n {vdd})
VMODES modes 0 pwl(0 {vdd} 446n {vdd} 446.1n 0)
.control
set num_threads=1
* Integrate by trapezoids at reltol 1e-4, steps of at most 0.5 ns: gear's figures in less of its time.
* At 1 ns steps they stopped at the supply bondwire just after EN at some corners (doc/notes.md).
option method=trap
tran 100p 817.5n 0 0.5n

* Print nothing if the transient stopped short: gear at reltol 1e-3 once ended at 44 ns with no error, and
* its windows then read zero
let t_end = time[length(time) - 1]
if t_end < 817e-9
  echo "current: the transient ended at $&t_end s"
  quit 1
end

* Whole CLK cycles (rising edges at 5n + k*31.25n): power-down one, high and low two each,
* 340 ns after EN and 309 ns after MODE
meas tran ipd avg i(VDD) from=5n to=36.25n
meas tran ihigh avg i(VDD) from=380n to=442.5n
meas tran ilow avg i(VDD) from=755n to=817.5n
meas tran vsup avg v(VDD_PKG) from=380n to=442.5n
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
