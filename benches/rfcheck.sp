* Known answers for the RF benches' formulas
.include $ROOT/benches/ports.spice
* 100 Ohm at the package plane: S11 below -40 dB
Va ea 0 dc 0 ac 1
XPa ea PA_P PA_N rfport
Rdut PA_P PA_N 100
* The same 100 Ohm at an output port, driven as sparam drives RFOUT: S22 below -40 dB
Vb eb 0 dc 0 ac 1
XPb eb 0 PB_P PB_N rfport_ct
Rdutb PB_P PB_N 100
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
* The same pad driven from its output port, the input port at zero EMF: S12 -3.0 dB
Vr er 0 dc 0 ac 1
XQo er 0 QO_P QO_N rfport_ct noisy=0
XQi 0 QI_P QI_N rfport noisy=0
R1q QI_P mq 8.549
R2q mq QO_P 8.549
R3q mq 0 141.9
R1r QI_N mr 8.549
R2r mr QO_N 8.549
R3r mr 0 141.9
.control
set num_threads=1
ac lin 9 2.40G 2.48G
let s11a = db(mag(2*(v(PA_P)-v(PA_N)) - 1) + 1e-12)
let s11a_max = vecmax(s11a)
echo "ka_r100_s11_db = $&s11a_max"
let s22b = db(mag(2*(v(PB_P)-v(PB_N)) - 1) + 1e-12)
let s22b_max = vecmax(s22b)
echo "ka_r100_s22_db = $&s22b_max"
let s21 = db(2*(v(RFOUT_P)-v(RFOUT_N)))
let s21_min = vecmin(s21)
echo "ka_pad_s21_db = $&s21_min"
let s12 = db(2*mag(v(QI_P)-v(QI_N)) + 1e-12)
let s12_max = vecmax(s12)
echo "ka_pad_s12_db = $&s12_max"
noise v(RFOUT_P,RFOUT_N) Vs lin 1 2.44G 2.44G
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100))
echo "ka_pad_nf_db = $&nf"
.endc
.end
