* stability: S-parameters of lna_rf between its 100 Ohm differential ports, 0.1-10 GHz, each mode; the
* Edwards-Sinsky mu is taken by benches/mu.py (post) from stab_high.dat and stab_low.dat.
* Forward: EMF at the input port, output port a load; reverse: EMF at the output port, input port a load.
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
  alter vs acmag=1
  alter vo acmag=0
  ac dec 40 0.1G 10G
  let s11 = 2*(v(PKG_P)-v(PKG_N)) - 1
  let s21 = 2*(v(RFOUT_P)-v(RFOUT_N))
  set fwd = $curplot
  alter vs acmag=0
  alter vo acmag=1
  ac dec 40 0.1G 10G
  let s22 = 2*(v(RFOUT_P)-v(RFOUT_N)) - 1
  let s12 = 2*(v(PKG_P)-v(PKG_N))
  let s11 = {$fwd}.s11
  let s21 = {$fwd}.s21
  if $m = 1
    wrdata stab_high.dat s11 s21 s12 s22
  else
    wrdata stab_low.dat s11 s21 s12 s22
  end
end
.endc
.end
