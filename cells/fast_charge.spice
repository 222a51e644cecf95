* Gate-bias resistors and fast-charge switches

* VDD has no device here: the interface carries it.
.subckt fast_charge VB GP GN FC FCB VSS VDD

* Gate-bias resistors
* 30 kOhm: little gate noise. What charge injection leaves decays through Rb and the gate's 5 pF (Cin and the
* core's Cgs) with a time constant of 151 ns in high mode and 156 ns in low mode at tt (tau_rb_high_ns,
* tau_rb_low_ns in model/lna_model_tt.params); the ron bench's FC = 0 step gives 155 ns in high mode at tt
* (29.1 kOhm x 5.3 pF)
XRBP VB GP VSS rppd w=0.5u l=57u
XRBN VB GN VSS rppd w=0.5u l=57u

* Switches across Rb
* Sized at ss_cold, where VB is highest (0.63 V with the core on S_CM) and the NMOS carries more than the
* PMOS even with its body effect: 0.5 kOhm there (497 Ohm in the ron bench with the real loads; 112 Ohm at
* tt). The PMOS well sits on VB, so its junction is not on the gate. The switch adds 36 fF to each gate,
* counted in the input resonance.
XSPP GP FCB VB VB sg13_lv_pmos w=30u l=0.13u ng=6
XSPN GN FCB VB VB sg13_lv_pmos w=30u l=0.13u ng=6
XSNP GP FC VB VSS sg13_lv_nmos w=40u l=0.13u ng=8
XSNN GN FC VB VSS sg13_lv_nmos w=40u l=0.13u ng=8
.ends fast_charge
