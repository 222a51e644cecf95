* Stability of lna_rf, differential and common mode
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
  if $m = 1
    set name = high
  else
    set name = low
  end

  * differential: forward, then reverse
  alter vs acmag=1
  alter vo acmag=0
  alter vsc acmag=0
  alter voc acmag=0
  ac dec 40 0.1G 40G
  let s11 = 2*(v(PKG_P)-v(PKG_N)) - 1
  let s21 = 2*(v(RFOUT_P)-v(RFOUT_N))
  set fwd = $curplot
  alter vs acmag=0
  alter vo acmag=1
  ac dec 40 0.1G 40G
  let s22 = 2*(v(RFOUT_P)-v(RFOUT_N)) - 1
  let s12 = 2*(v(PKG_P)-v(PKG_N))
  let s11 = {$fwd}.s11
  let s21 = {$fwd}.s21
  wrdata stab_{$name}_dm.dat s11 s21 s12 s22

  * common mode: EMF at the centre taps, 25 Ohm reference, S from the mean of the two pins
  alter vo acmag=0
  alter vsc acmag=1
  ac dec 40 0.1G 40G
  let s11 = v(PKG_P)+v(PKG_N) - 1
  let s21 = v(RFOUT_P)+v(RFOUT_N)
  set fwd = $curplot
  alter vsc acmag=0
  alter voc acmag=1
  ac dec 40 0.1G 40G
  let s22 = v(RFOUT_P)+v(RFOUT_N) - 1
  let s12 = v(PKG_P)+v(PKG_N)
  let s11 = {$fwd}.s11
  let s21 = {$fwd}.s21
  wrdata stab_{$name}_cm.dat s11 s21 s12 s22
  alter voc acmag=0
end
.endc
.end
