* Power-down switches and VCAS decoupling
.subckt power_down EN ENB GP GN VB VCAS PGATE NGATE VDD VSS
* Gate and bias pull-downs
* Small, to keep a few fF on the RF gates; each still takes its 5 pF gate to 10% in 9-15 ns
XPDGP GP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPDGN GN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPDVB VB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPDNG NGATE ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
* PGATE pull-up
XPUPG PGATE EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* VCAS pull-down
XPDVC VCAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
* VCAS decoupling
* 4.8 pF, 14 Ohm at 2.44 GHz; the two sides' signals cancel on VCAS
XCVC1 VCAS VSS cap_cmim w=40u l=40u
XCVC2 VCAS VSS cap_cmim w=40u l=40u
.ends power_down
