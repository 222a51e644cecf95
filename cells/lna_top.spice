* lna_top: the IP. lna_rf (the four analog blocks, passives and buffers) with its sequencer lna_seq.
* The sequencer has two views with the same ports, and the bench includes one of them:
*   cells/lna_seq_cosim.spice       the RTL through d_cosim (Icarus), XSPICE bridges with 100 ps edges (wake)
*   build/rtl/lna_seq_gates.spice  the synthesised kit-cell netlist on VDD and VSS (current), built by make
.subckt lna_top VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN MODE CLK CNT3 CNT2 CNT1 CNT0 READY
XRF VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN FC MODE_Q BIAS_OK lna_rf
XSEQ VDD VSS EN MODE CLK CNT3 CNT2 CNT1 CNT0 BIAS_OK FC MODE_Q READY lna_seq
.ends lna_top
