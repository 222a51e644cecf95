# Synthesis of lna_seq onto the kit cells
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl
if {[info exists ::env(OUT)]} { set out $::env(OUT) }

# Kit cells as black boxes first, so the RTL's clock-gate instance resolves to one.
read_liberty -lib $lib
read_slang rtl/lna_seq.sv
hierarchy -check -top lna_seq
synth -top lna_seq -flatten
# Flip-flops with asynchronous reset onto the kit's, then the logic onto the kit's cells.
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
# Constants onto kit tie cells; a buffer wherever an output port would share a net with another port.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
splitnets -ports
opt_clean -purge
check -assert
stat -liberty $lib
write_json $out/lna_seq_gates.json
write_verilog -noattr -noexpr $out/lna_seq_gates.v
