* startup: bias path start-up (bias_gen, power_down, fast_charge, lna_rf's kit inverter buffers)
* Case a: from the forced zero-current state (EN low 200 ns, then EN rising with a 100 ps edge through
*         50 ohm); case b: supply ramp 0 -> vdd over 1 us with EN, FC and MODE_Q tied high.
* Both cases run side by side in one transient, each on its own supply. High mode (MODE_Q = 1); FC
* follows EN as the sequencer drives it (FC = EN before any clock), so VB charges both gates directly.
* Each gate carries 2 pF standing for Cin + Cgs; VCAS carries 2 pF standing for the two cascode gates.
* Figure (one line per case, a then b): time_ns = time from EN's edge (a) or from the supply reaching
* 90% (b) to the last moment that the current drawn by reference and replica lies outside 5% of its
* final value (the mean of the last 50 ns). That current is bias_gen's supply current less the currents
* that leave it at VB (which charges the gates while FC = 1) and at VCAS (the cascode gates' decoupling):
* reference 40 uA + mirror into the replica 200 uA + mirror into the VCAS stack 200 uA at tt, design
* 440 uA. So the figure waits for the mirror, VB and VCAS (the replicas' currents), not the mirror alone. A final current under half the design current prints time_ns = the run's
* length (1500), a figure that fails; so does a measure that finds nothing.
* Also printed: i_pd_ua, the whole bias path's supply current in power-down (case a, EN low, 100-200 ns).
.include sg13g2_stdcell.spice

* ---------------- case a: EN rising from the forced zero-current state ----------------
VDDA vdda 0 {vdd}
* bias_gen's own supply pin, through a 0 V ammeter
VIBA vdda vbga 0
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
XBGA vbga 0 enia enba mqia fcia vbia boka pga nga vcia bias_gen
* VCAS leaves bias_gen through a 0 V ammeter too
VICA vcia vcasa 0
* VB leaves bias_gen through a 0 V ammeter: the current that charges the gates and VB's load
VIVA vbia vba 0
XPDA enia enba gpa gna vba vcasa pga nga vdda 0 power_down
XFCA vba gpa gna fcia fcba 0 vdda fast_charge
* BIAS_OK's load: the sequencer's synchroniser input, one kit inverter
XIA7 bokba boka vdda 0 sg13g2_inv_1
CGPA gpa 0 2p
CGNA gna 0 2p
CVCA vcasa 0 2p

* ---------------- case b: supply ramp with EN tied high ----------------
VDDB vddb 0 PWL(0 0 50n 0 1050n {vdd})
VIBB vddb vbgb 0
RENB vddb enb 50
XIB1 enbb enb vddb 0 sg13g2_inv_1
XIB2 enib enbb vddb 0 sg13g2_inv_1
XIB3 fcbb enb vddb 0 sg13g2_inv_1
XIB4 fcib fcbb vddb 0 sg13g2_inv_1
XIB5 mqbb enb vddb 0 sg13g2_inv_1
XIB6 mqib mqbb vddb 0 sg13g2_inv_1
XBGB vbgb 0 enib enbb mqib fcib vbib bokb pgb ngb vcib bias_gen
VICB vcib vcasb 0
VIVB vbib vbb 0
XPDB enib enbb gpb gnb vbb vcasb pgb ngb vddb 0 power_down
XFCB vbb gpb gnb fcib fcbb 0 vddb fast_charge
XIB7 bokbb bokb vddb 0 sg13g2_inv_1
CGPB gpb 0 2p
CGNB gnb 0 2p
CVCB vcasb 0 2p

.csparam vddc = {vdd}
.control
set num_threads=1
option method=gear reltol=1e-4
save i(viba) i(vibb) i(viva) i(vivb) i(vica) i(vicb) i(vdda) v(vddb) v(ena_s) v(vba) v(vbb)
tran 0.1n 1500n 0 0.5n
let tend = 1500
let idesign = 440e-6
* ---- case a ----
let ia = i(viba) - i(viva) - i(vica)
let fina = -1
meas tran fina avg ia from=1450n to=1500n
let pda = -1
meas tran pda avg i(vdda) from=100n to=200n
let tea = -1
meas tran tea when v(ena_s)=0.5*vddc rise=1
if fina < 0
  echo measure of case a final current failed: fina = $&fina
  let ta = tend
else
  if tea < 0
    echo measure of case a EN edge failed: tea = $&tea
    let ta = tend
  else
    let outa = abs(ia - fina) gt 0.05*fina
    let tla = vecmax(outa*time)
    let ta = (tla - tea)*1e9
    if fina < 0.5*idesign
      echo case a final current $&fina below half the design current
      let ta = tend
    end
  end
end
echo time_ns = $&ta
if pda > -1
  let pdua = -pda*1e6
  echo i_pd_ua = $&pdua
else
  echo measure of power-down current failed
end
* ---- case b ----
let ib = i(vibb) - i(vivb) - i(vicb)
let finb = -1
meas tran finb avg ib from=1450n to=1500n
let t90 = -1
meas tran t90 when v(vddb)=0.9*vddc rise=1
if finb < 0
  echo measure of case b final current failed: finb = $&finb
  let tb = tend
else
  if t90 < 0
    echo measure of case b supply at 90% failed: t90 = $&t90
    let tb = tend
  else
    let outb = abs(ib - finb) gt 0.05*finb
    let tlb = vecmax(outb*time)
    let tb = (tlb - t90)*1e9
    if finb < 0.5*idesign
      echo case b final current $&finb below half the design current
      let tb = tend
    end
  end
end
echo time_ns = $&tb
let fina_ua = fina*1e6
let finb_ua = finb*1e6
echo ifin_ua = $&fina_ua
echo ifin_ua = $&finb_ua
.endc
.end
