* Gate-bias resistors and fast-charge switches

* VDD has no device here: the interface carries it.
.subckt fast_charge VB GP GN FC FCB VSS VDD

* Gate-bias resistors
* 30 kOhm: little gate noise; what charge injection leaves settles in about 60 ns
XRBP VB GP VSS rppd w=0.5u l=57u
XRBN VB GN VSS rppd w=0.5u l=57u

* Switches across Rb
* Sized at ss_cold, where VB is highest (0.54 V) and the NMOS carries more than the PMOS even with its
* body effect: 0.4 kOhm there. The PMOS well sits on VB, so its junction is not on the gate. The switch
* adds 36 fF to each gate, counted in the input resonance.
XSPP GP FCB VB VB sg13_lv_pmos w=30u l=0.13u ng=6
XSPN GN FCB VB VB sg13_lv_pmos w=30u l=0.13u ng=6
XSNP GP FC VB VSS sg13_lv_nmos w=40u l=0.13u ng=8
XSNN GN FC VB VSS sg13_lv_nmos w=40u l=0.13u ng=8
.ends fast_charge
