* Noise figure of lna_rf
.include $ROOT/benches/rf_harness.spice
Vs VS 0 dc 0 ac 1
Vo VO 0 dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep 2.20-2.68 GHz in 12 MHz steps; point 20 is 2.44 GHz
* Source resistors are held at 290 K and the output load is noiseless, so NF = inoise^2 / (4 k 290 K 100 Ohm).
* The default solver: KLU breaks .noise.
foreach m 1 0
  alterparam modeq=$m
  alterparam noisy_load=0
  reset
  noise v(RFOUT_P,RFOUT_N) Vs lin 41 2.2G 2.68G
  setplot previous
  let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100))
  let nf_244 = nf[20]
  let f_244 = frequency[20]
  echo "f_check_hz = $&f_244"
  if $m = 1
    echo "nf_high_db = $&nf_244"
    wrdata nf_high.dat nf
  else
    echo "nf_low_db = $&nf_244"
    wrdata nf_low.dat nf
  end
end
.endc
.end
