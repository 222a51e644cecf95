* S-parameters of lna_rf in band
.include $ROOT/benches/rf_harness.spice
Vs VS 0 dc 0 ac 1
Vo VO 0 dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach m 1 0
  alterparam modeq=$m
  reset
  op
  * R8: FC open through its buffer, and the gate at VB (no drop across Rb)
  let fc_v = v(FC)
  let gate_vb_mv = 1000*(v(xdut.xdie.g_p) - v(xdut.xdie.vb))
  let vb_v = v(xdut.xdie.vb)
  let op_idd_ma = -1000*i(VDD)
  let op_icore_ma = 1000*(l.xdut.xlsp.l1#branch + l.xdut.xlsn.l1#branch)
  echo "op_idd_ma = $&op_idd_ma"
  echo "fc_v = $&fc_v"
  echo "gate_vb_mv = $&gate_vb_mv"
  echo "vb_v = $&vb_v"
  if $m = 1
    let op_p_high_mw = op_idd_ma*v(VDD_PKG)
    echo "op_p_high_mw = $&op_p_high_mw"
    echo "op_icore_high_ma = $&op_icore_ma"
  else
    echo "op_icore_low_ma = $&op_icore_ma"
  end
  * Take S21 at the outputs and S11 at the package plane, from the EMF Vs across 100 Ohm
  ac lin 81 2.40G 2.48G
  let s21 = db(2*mag(v(RFOUT_P)-v(RFOUT_N)))
  let s11 = db(mag(2*(v(PKG_P)-v(PKG_N)) - 1) + 1e-12)
  let s21_min = vecmin(s21)
  let s11_max = vecmax(s11)
  if $m = 1
    echo "s21_high_db = $&s21_min"
    wrdata sp_high.dat s21 s11
  else
    echo "s21_low_db = $&s21_min"
    wrdata sp_low.dat s21 s11
  end
  echo "s11_db = $&s11_max"

  * Drive the output port with the input EMF at zero: S22 at the RFOUT pins and S12 at the package plane,
  * from the EMF Vo across 100 Ohm. The reference is the 100 Ohm port with the mixer quad left on the pins,
  * so S22 is the LNA's output in parallel with the mixer's input, the stage that the port stands for.
  alter Vs acmag = 0
  alter Vo acmag = 1
  ac lin 81 2.40G 2.48G
  let s22 = db(mag(2*(v(RFOUT_P)-v(RFOUT_N)) - 1) + 1e-12)
  let s12 = db(2*mag(v(PKG_P)-v(PKG_N)) + 1e-12)
  let s22_max = vecmax(s22)
  let s12_max = vecmax(s12)
  if $m = 1
    echo "s22_high_db = $&s22_max"
    echo "s12_high_db = $&s12_max"
    wrdata sp_high_rev.dat s22 s12
  else
    echo "s22_low_db = $&s22_max"
    echo "s12_low_db = $&s12_max"
    wrdata sp_low_rev.dat s22 s12
  end
  alter Vs acmag = 1
  alter Vo acmag = 0
end

* Take the mode ratio at the operating points (op1 high, op2 low)
let i_ratio_op = op2.op_idd_ma/op1.op_idd_ma
echo "i_ratio_op = $&i_ratio_op"
.endc
.end
