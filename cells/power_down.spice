* power_down: EN = 0 forces the zero-current state of the whole bias path and turns the core off;
* it also holds the RF decoupling of the cascode gate line VCAS (set by bias_gen while EN = 1).
* Ports: EN ENB GP GN VB VCAS PGATE NGATE VDD VSS
* EN = 0: GP, GN, VB, VCAS and NGATE pulled to VSS; PGATE pulled to VDD (mirror and reference off,
*         M1 and M2 off in series). EN = 1: every pull-down off.
.subckt power_down EN ENB GP GN VB VCAS PGATE NGATE VDD VSS
* Gate and bias pull-downs: 1u x 0.13u each, small so that their drain capacitance on the RF gate nodes
* stays a few fF; each discharges its node (2 pF gate, about 0.5 V) in a few ns.
XPDGP GP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPDGN GN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPDVB VB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
XPDNG NGATE ENB VSS VSS sg13_lv_nmos w=1u l=0.13u
* PGATE pull-up (on while EN = 0)
XPUPG PGATE EN VDD VDD sg13_lv_pmos w=1u l=0.13u
* VCAS: pull-down while EN = 0 (discharges the decoupling); while EN = 1 bias_gen's replica stack sets it.
XPDVC VCAS ENB VSS VSS sg13_lv_nmos w=2u l=0.13u
* VCAS decoupling for RF ground of the cascode gates (no DC current): 2 x cap_cmim 40u x 40u, about
* 2.4 pF each (1.5 fF/um^2), 4.8 pF: 14 ohm at 2.44 GHz, and the two sides' signals cancel on VCAS.
XCVC1 VCAS VSS cap_cmim w=40u l=40u
XCVC2 VCAS VSS cap_cmim w=40u l=40u
.ends power_down
