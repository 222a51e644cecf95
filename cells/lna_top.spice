* Cerulean-wake IP: lna_rf with its sequencer

* The bench includes one view of lna_seq: the RTL through d_cosim, or the gate-level netlist (make).
.subckt lna_top VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN MODE CLK CNT3 CNT2 CNT1 CNT0 READY rdc=1
XRF VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN FC MODE_Q BIAS_OK lna_rf rdc={rdc}
XSEQ VDD VSS EN MODE CLK CNT3 CNT2 CNT1 CNT0 BIAS_OK FC MODE_Q READY lna_seq
.ends lna_top
