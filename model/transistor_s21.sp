* Transistor S21 at 2.44 GHz
.include rf_harness.spice
Vs VS 0 dc 0 ac 1
Vo VO 0 dc 0 ac 0
.control
set num_threads=1

* Each mode: S21 = 2 V(RFOUT_P - RFOUT_N) / Vs
foreach m 1 0
  alterparam modeq=$m
  reset
  op
  ac lin 1 2.44G 2.44G
  let s21_db = db(mag(2*(v(RFOUT_P)-v(RFOUT_N))))
  echo "s21_tran_db_$m = $&s21_db"
end
.endc
.end
