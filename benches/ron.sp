* Fast-charge switch on-resistance
.include sg13g2_stdcell.spice
.include $ROOT/cells/ind_q10.spice
.include $ROOT/benches/ports.spice
.include $ROOT/benches/next_stage.spice

* The gates, VCAS and SCM carry their real next stage. +1 uA into GP and -1 uA into GN is stepped on with
* FC = 1, then with FC = 0: ron = 1 / (1/R_on_par - 1/R_off_par), and offset_uv is the gate's leakage times Rb.
VDD vdd 0 {vdd}
VEN en_s 0 {vdd}
REN en_s en 50
VFC fc_s 0 PWL(0 {vdd} 1u {vdd} 1.0001u 0)
RFC fc_s fc 50
RMQ vdd mq 50
XI1 enb en vdd 0 sg13g2_inv_1
XI2 eni enb vdd 0 sg13g2_inv_1
XI3 fcb fc vdd 0 sg13g2_inv_1
XI4 fci fcb vdd 0 sg13g2_inv_1
XI5 mqb mq vdd 0 sg13g2_inv_1
XI6 mqi mqb vdd 0 sg13g2_inv_1
XBG vdd 0 eni enb mqi fci vb bok pg ng vcas scm bias_gen
XPD eni enb gp gn vb vcas pg ng vdd 0 power_down
XFC vb gp gn fci fcb 0 vdd fast_charge
XI7 bokb bok vdd 0 sg13g2_inv_1
XNS gp gn vcas scm vdd 0 next_stage
* bench currents: +1 uA into GP, -1 uA into GN
IGP 0 gp PWL(0 0 0.4u 0 0.4001u 1u 1u 1u 1.0001u 0 2.5u 0 2.5001u 1u)
IGN gn 0 PWL(0 0 0.4u 0 0.4001u 1u 1u 1u 1.0001u 0 2.5u 0 2.5001u 1u)
.control
set num_threads=1
option method=gear reltol=1e-4
save v(gp) v(gn) v(vb)
tran 1n 4u 0 5n
let dp = v(gp) - v(vb)
let dn = v(gn) - v(vb)
let ok = 1
let p0 = -9
let p1 = -9
let p2 = -9
let p3 = -9
let n0 = -9
let n1 = -9
let n2 = -9
let n3 = -9
meas tran p0 find dp at=0.39u
meas tran p1 find dp at=0.79u
meas tran p2 find dp at=2.49u
meas tran p3 find dp at=3.99u
meas tran n0 find dn at=0.39u
meas tran n1 find dn at=0.79u
meas tran n2 find dn at=2.49u
meas tran n3 find dn at=3.99u
let vbop = -9
meas tran vbop find v(vb) at=0.39u
if p0 = -9 | p1 = -9 | p2 = -9 | p3 = -9 | n0 = -9 | n1 = -9 | n2 = -9 | n3 = -9 | vbop = -9
  echo a measure failed: p0 $&p0 p1 $&p1 p2 $&p2 p3 $&p3 n0 $&n0 n1 $&n1 n2 $&n2 n3 $&n3 vb $&vbop
  let ok = 0
end
if ok = 1
  let ronp_par = (p1 - p0)/1e-6
  let roffp_par = (p3 - p2)/1e-6
  let ronn_par = (n0 - n1)/1e-6
  let roffn_par = (n2 - n3)/1e-6
  let ronp = 1/(1/ronp_par - 1/roffp_par)
  let ronn = 1/(1/ronn_par - 1/roffn_par)
  let rbp = roffp_par/1e3
  let rbn = roffn_par/1e3
  let offp = p2*1e6
  let offn = n2*1e6
  echo vb_v = $&vbop
  echo ron_ohm = $&ronp
  echo ron_ohm = $&ronn
  echo rb_kohm = $&rbp
  echo rb_kohm = $&rbn
  echo offset_uv = $&offp
  echo offset_uv = $&offn
end
.endc
.end
