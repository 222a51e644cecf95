* lna_core: differential cascode common-source core with inductive source degeneration (Ls outside).
* Sizes from `python3 sizing/acm.py` (ACM sizing, kit lv NMOS parameters at tt).
.subckt lna_core INP INN SP SN DP DN VCAS VSS
* M1a/b: L = 0.13 um (fT); W = 352 um = 176 fingers of 2 um: the script's noise minimum at the
* 3.2 mA budget with Lg <= 7 nH (i_f about 10 in high mode, 3.3 in low); ng a multiple of 16 so the
* bias replica is W/16 = 11 fingers of the same 2 um.
XM1A XA INP SP VSS sg13_lv_nmos w=352u l=0.13u ng=176
XM1B XB INN SN VSS sg13_lv_nmos w=352u l=0.13u ng=176
* M2a/b: cascode, gate at VCAS (= VDD when on); same W as M1 so the cascode node gain is about -1
* (Miller factor 2 on Cgd1, as the script assumes) and M1 keeps VDS of about 0.7 V.
XM2A DP VCAS XA VSS sg13_lv_nmos w=352u l=0.13u ng=176
XM2B DN VCAS XB VSS sg13_lv_nmos w=352u l=0.13u ng=176
.ends lna_core
