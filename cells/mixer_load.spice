* Passive-mixer switch quad, the LNA's load

* Benches hold the LO at DC (LOP = VDD, LON = VSS): one diagonal is on.
.subckt mixer_load RFP RFN IFP IFN LOP LON VSS
* W = 64 um (32 fingers of 2 um), L = 0.13 um: Ron = 10.4 Ohm at VGS = 1.2 V, VDS = 10 mV (tt, sim)
XMA RFP LOP IFP VSS sg13_lv_nmos w=64u l=0.13u ng=32
XMB RFN LOP IFN VSS sg13_lv_nmos w=64u l=0.13u ng=32
XMC RFP LON IFN VSS sg13_lv_nmos w=64u l=0.13u ng=32
XMD RFN LON IFP VSS sg13_lv_nmos w=64u l=0.13u ng=32
* 10 kOhm: rppd 1 um wide, 38.65 um long (257 Ohm/um plus 70 Ohm of heads, tt, sim)
XRIF IFP IFN VSS rppd w=1u l=38.65u
.ends mixer_load
