* Differential cascode core
.subckt lna_core INP INN SP SN DP DN VCAS VSS

* Common-source pair
* 176 fingers of 2 um at L = 0.13 um: the sizing script's noise minimum at 3.2 mA per side with
* Lg <= 7 nH; 176 = 16 x 11, so the replica is 11 of the same fingers
XM1A XA INP SP VSS sg13_lv_nmos w=352u l=0.13u ng=176
XM1B XB INN SN VSS sg13_lv_nmos w=352u l=0.13u ng=176

* Cascodes
* Same W as M1: cascode-node gain about -1, the Miller factor of 2 that the script assumes
XM2A DP VCAS XA VSS sg13_lv_nmos w=352u l=0.13u ng=176
XM2B DN VCAS XB VSS sg13_lv_nmos w=352u l=0.13u ng=176
.ends lna_core
