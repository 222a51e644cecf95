* Gate-bias resistors and fast-charge switches

* VDD has no device here: the interface carries it.
.subckt fast_charge VB GP GN FC FCB VSS VDD

* Gate-bias resistors
* 30 kOhm: little gate noise. Charge injection decays through Rb and the gate in about 190-210 ns at tt.
XRBP VB GP VSS rppd w=0.5u l=57u
XRBN VB GN VSS rppd w=0.5u l=57u

* Switches across Rb
* Sized at ss_cold, where VB is highest (0.63 V) and the NMOS carries more than the body-tied PMOS: about
* 0.5 kOhm there. The PMOS well sits on VB, so its junction is not on the gate. The switch's 36 fF on
* each gate counts in the input resonance.
XSPP GP FCB VB VB sg13_lv_pmos w=30u l=0.13u ng=6
XSPN GN FCB VB VB sg13_lv_pmos w=30u l=0.13u ng=6
XSNP GP FC VB VSS sg13_lv_nmos w=40u l=0.13u ng=8
XSNN GN FC VB VSS sg13_lv_nmos w=40u l=0.13u ng=8
.ends fast_charge
