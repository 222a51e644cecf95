* Bias start-up on the die
.include sg13g2_stdcell.spice
.include $ROOT/cells/lna_rf.spice
.include $ROOT/cells/ind_q10.spice
.include $ROOT/cells/lna_die.spice
.include $ROOT/cells/mixer_load.spice
.include $ROOT/benches/ports.spice

* Each copy is lna_rf in its RF harness at zero EMF: package, ports and the mixer. FC follows EN, as the
* sequencer holds it from EN until the count ends, and MODE_Q is high.
* The die's one supply feeds the core too: the bias path's own current (i_pd_ua, ibias_ua) is left out.

* ---------------- case a: EN rising from the forced zero-current state ----------------
VDDA vdda_pkg 0 {vdd}
XSUPA vdda_pkg vdda vssa supply_pkg
VENA ena_s 0 PWL(0 0 200n 0 200.1n {vdd})
RENA ena_s ena 50
RMQA vdda mqa 50
XDUTA vdda vssa rfin_pa rfin_na rfout_pa rfout_na ena ena mqa boka lna_rf
XBWA pkg_pa pkg_na rfin_pa rfin_na bondwires
XPIA 0 pkg_pa pkg_na rfport noisy=0
XPOA 0 rfout_pa rfout_na rfport noisy=0
XMIXA rfout_pa rfout_na ifpa ifna vdda vssa vssa mixer_load
* BIAS_OK's load: the sequencer's synchroniser input, one kit inverter
XIA7 bokba boka vdda vssa sg13g2_inv_1

* ---------------- case b: supply ramp with EN tied high ----------------
VDDB vddb_pkg 0 PWL(0 0 50n 0 1050n {vdd})
XSUPB vddb_pkg vddb vssb supply_pkg
RENB vddb enb 50
XDUTB vddb vssb rfin_pb rfin_nb rfout_pb rfout_nb enb enb enb bokb lna_rf
XBWB pkg_pb pkg_nb rfin_pb rfin_nb bondwires
XPIB 0 pkg_pb pkg_nb rfport noisy=0
XPOB 0 rfout_pb rfout_nb rfport noisy=0
XMIXB rfout_pb rfout_nb ifpb ifnb vddb vssb vssb mixer_load
XIB7 bokbb bokb vddb vssb sg13g2_inv_1

.csparam vddc = {vdd}
.control
set num_threads=1
option method=gear reltol=1e-4
save l.xduta.xlsp.l1#branch l.xduta.xlsn.l1#branch l.xdutb.xlsp.l1#branch l.xdutb.xlsn.l1#branch v(vddb_pkg) v(ena_s)
tran 0.1n 1500n 0 0.5n
let tend = 1500
* Design current of the core, both sides, high mode, at tt. A final current outside half to twice of it
* prints the run's length: a start-up that settles far above its design is no start-up either.
let idesign = 6.4e-3

* Judge case a from EN's midpoint
let ia = l.xduta.xlsp.l1#branch + l.xduta.xlsn.l1#branch
let fina = -1
meas tran fina avg ia from=1450n to=1500n
let tea = -1
meas tran tea when v(ena_s)=0.5*vddc rise=1
let ta = tend
if (fina > 0.5*idesign) & (fina < 2*idesign)
  if tea > 0
    let outa = abs(ia - fina) gt 0.05*fina
    let ta = (vecmax(outa*time) - tea)*1e9
  end
end
echo time_ns = $&ta

* Judge case b from the supply's 90% point
let ib = l.xdutb.xlsp.l1#branch + l.xdutb.xlsn.l1#branch
let finb = -1
meas tran finb avg ib from=1450n to=1500n
let t90 = -1
meas tran t90 when v(vddb_pkg)=0.9*vddc rise=1
let tb = tend
if (finb > 0.5*idesign) & (finb < 2*idesign)
  if t90 > 0
    let outb = abs(ib - finb) gt 0.05*finb
    let tb = (vecmax(outb*time) - t90)*1e9
  end
end
echo time_ns = $&tb
let icore_ma = fina*1e3
echo icore_ma = $&icore_ma
.endc
.end
