* Input IP3 of lna_rf, two tones
.include $ROOT/benches/rf_harness.spice
* Tones at 2.435 and 2.445 GHz, -30 dBm each: 28.28 mV EMF across 100 Ohm
Vs1 VS vs2 dc 0 sin(0 28.28m 2.435G)
Vs2 vs2 0 dc 0 sin(0 28.28m 2.445G)
Vo VO 0 dc 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 300n 90n 5p
linearize
let vs = v(VS)
let vout = v(RFOUT_P)-v(RFOUT_N)
wrdata iip3.dat vs vout
.endc
.end
