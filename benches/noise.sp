* noise: high-mode noise figure of lna_rf at 2.44 GHz, .noise on the kit's models (R4)
* NF = 10 log10(inoise^2 / (4 k 290 K 100 Ohm)), inoise referred to the EMF Vs across the 100 Ohm port whose
* resistors are held at 290 K; the output port is a noiseless 100 Ohm load. The default solver (KLU breaks .noise).
.include $ROOT/benches/rf_harness.spice
Vs VS 0 dc 0 ac 1
Vo VO 0 dc 0 ac 0
.control
set num_threads=1
foreach m 1 0
  alterparam modeq=$m
  alterparam noisy_load=0
  reset
  noise v(RFOUT_P,RFOUT_N) Vs lin 1 2.44G 2.44G
  let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100))
  if $m = 1
    echo "nf_high_db = $&nf"
  else
    echo "nf_low_db = $&nf"
  end
end
.endc
.end
