* Bias start-up
.include sg13g2_stdcell.spice
.include $ROOT/cells/ind_q10.spice
.include $ROOT/benches/ports.spice
.include $ROOT/benches/next_stage.spice

* Each copy drives its real next stage. The core draws from an ammeter of its own (VIDA, VIDB), so i_pd_ua
* stays the bias path's own supply current.

* ---------------- case a: EN rising from the forced zero-current state ----------------
VDDA vdda 0 {vdd}
* bias_gen's own supply pin, through a 0 V ammeter
VIBA vdda vbga 0
* the core's drains, through a 0 V ammeter
VIDA vdda vdca 0
VENA ena_s 0 PWL(0 0 200n 0 200.1n {vdd})
RENA ena_s ena 50
RMQA vdda mqa 50
* lna_rf's buffers: EN -> ENB_i, EN_i; FC -> FCB_i, FC_i; MODE_Q -> MQ_i (two inverters each)
XIA1 enba ena vdda 0 sg13g2_inv_1
XIA2 enia enba vdda 0 sg13g2_inv_1
XIA3 fcba ena vdda 0 sg13g2_inv_1
XIA4 fcia fcba vdda 0 sg13g2_inv_1
XIA5 mqba mqa vdda 0 sg13g2_inv_1
XIA6 mqia mqba vdda 0 sg13g2_inv_1
XBGA vbga 0 enia enba mqia fcia vbia boka pga nga vcia scma bias_gen
* VCAS leaves bias_gen through a 0 V ammeter too
VICA vcia vcasa 0
* VB leaves bias_gen through a 0 V ammeter: the current that charges the gates and VB's load
VIVA vbia vba 0
XPDA enia enba gpa gna vba vcasa pga nga vdda 0 power_down
XFCA vba gpa gna fcia fcba 0 vdda fast_charge
* BIAS_OK's load: the sequencer's synchroniser input, one kit inverter
XIA7 bokba boka vdda 0 sg13g2_inv_1
* the next stage, its drains on the core's ammeter
XNSA gpa gna vcasa scma vdca 0 next_stage

* ---------------- case b: supply ramp with EN tied high ----------------
VDDB vddb 0 PWL(0 0 50n 0 1050n {vdd})
VIBB vddb vbgb 0
VIDB vddb vdcb 0
RENB vddb enb 50
XIB1 enbb enb vddb 0 sg13g2_inv_1
XIB2 enib enbb vddb 0 sg13g2_inv_1
XIB3 fcbb enb vddb 0 sg13g2_inv_1
XIB4 fcib fcbb vddb 0 sg13g2_inv_1
XIB5 mqbb enb vddb 0 sg13g2_inv_1
XIB6 mqib mqbb vddb 0 sg13g2_inv_1
XBGB vbgb 0 enib enbb mqib fcib vbib bokb pgb ngb vcib scmb bias_gen
VICB vcib vcasb 0
VIVB vbib vbb 0
XPDB enib enbb gpb gnb vbb vcasb pgb ngb vddb 0 power_down
XFCB vbb gpb gnb fcib fcbb 0 vddb fast_charge
XIB7 bokbb bokb vddb 0 sg13g2_inv_1
* the next stage, its drains on the core's ammeter
XNSB gpb gnb vcasb scmb vdcb 0 next_stage

.csparam vddc = {vdd}
.control
set num_threads=1
option method=gear reltol=1e-4
save i(viba) i(vibb) i(vdda) i(vida) i(vidb) v(vddb) v(ena_s)
tran 0.1n 1500n 0 0.5n
let tend = 1500
* Design current of the core, both sides, high mode, at tt. A final current outside half to twice of it
* prints the run's length: a start-up that settles far above its design is no start-up either.
let idesign = 6.4e-3
* ---- case a ----
let ia = i(vida)
let fina = -1
meas tran fina avg ia from=1450n to=1500n
let pda = -1
meas tran pda avg i(vdda) from=100n to=200n
let pdca = -1
meas tran pdca avg i(vida) from=100n to=200n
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
* bias path alone: the bench supply less the core's drains
let pdua = (-pda - pdca)*1e6
echo i_pd_ua = $&pdua
* ---- case b ----
let ib = i(vidb)
let finb = -1
meas tran finb avg ib from=1450n to=1500n
let t90 = -1
meas tran t90 when v(vddb)=0.9*vddc rise=1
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
let ibias = -1
meas tran ibias avg i(viba) from=1450n to=1500n
let ibias_ua = ibias*1e6
echo ibias_ua = $&ibias_ua
.endc
.end
