* Known answers for the RF benches' formulas
.include $ROOT/benches/ports.spice
* 100 Ohm at the package plane: S11 below -40 dB
Va ea 0 dc 0 ac 1
XPa ea PA_P PA_N rfport
Rdut PA_P PA_N 100
* Matched 3 dB pad at 290 K: S21 -3.0 dB, NF 3.0 dB; K = 10^(3/20): series 50(K-1)/(K+1) = 8.549 Ohm, shunt 100K/(K^2-1) = 141.9 Ohm
Vs es 0 dc 0 ac 1
XPs es PKG_P PKG_N rfport
XPo 0 RFOUT_P RFOUT_N rfport noisy=0
R1p PKG_P mp 8.549 temp=-10.15
R2p mp RFOUT_P 8.549 temp=-10.15
R3p mp 0 141.9 temp=-10.15
R1n PKG_N mn 8.549 temp=-10.15
R2n mn RFOUT_N 8.549 temp=-10.15
R3n mn 0 141.9 temp=-10.15
.control
set num_threads=1
ac lin 9 2.40G 2.48G
let s11a = db(mag(2*(v(PA_P)-v(PA_N)) - 1) + 1e-12)
let s11a_max = vecmax(s11a)
echo "ka_r100_s11_db = $&s11a_max"
let s21 = db(2*(v(RFOUT_P)-v(RFOUT_N)))
let s21_min = vecmin(s21)
echo "ka_pad_s21_db = $&s21_min"
noise v(RFOUT_P,RFOUT_N) Vs lin 1 2.44G 2.44G
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100))
echo "ka_pad_nf_db = $&nf"
.endc
.end
