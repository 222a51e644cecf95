* Sequencer RTL through d_cosim

* A path that ngspice cannot open leaves FC, MODE_Q and READY at 0 with only a warning; ngspice also
* lowercases it, so a root given by hand must have no capitals.
.subckt lna_seq VDD VSS EN MODE CLK CNT3 CNT2 CNT1 CNT0 BIAS_OK FC MODE_Q READY
* Inputs at mid-supply
Ain [%vd(EN VSS) %vd(MODE VSS) %vd(CLK VSS) %vd(CNT3 VSS) %vd(CNT2 VSS) %vd(CNT1 VSS) %vd(CNT0 VSS)
+ %vd(BIAS_OK VSS)] [d_en d_mode d_clk d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_bias_ok] lna_seq_adc
.model lna_seq_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
* RTL in port order, CNT MSB first; 200 ps, about a kit flip-flop's clock-to-output
Aseq [d_en d_mode d_clk d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_bias_ok] [d_fc d_mode_q d_ready] lna_seq_rtl
.model lna_seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lna_seq.vvp"] delay=200p
* Outputs with 100 ps edges; x drives mid-supply
Aout [d_fc d_mode_q d_ready] [%vd(FC VSS) %vd(MODE_Q VSS) %vd(READY VSS)] lna_seq_dac
.model lna_seq_dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p
.ends lna_seq
