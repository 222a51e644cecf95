* supply_ramp: naive first try (diagnosis)
.include $ROOT/benches/top_harness.spice
.include $ROOT/build/rtl/lna_seq_gates.spice
Vs VS 0 dc 0 sin(0 8.944m 2.44G)
VENS ens VDD_PKG 0
VMODES modes VDD_PKG 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @VDD[pwl] = [ 0 0 1u 1.2 ]
tran 25p 10n 0 25p
linearize
let vs = v(VS)
let vout = v(RFOUT_P)-v(RFOUT_N)
let en = v(EN)
let mode = v(MODE)
let ready = v(READY)
wrdata supply_ramp.dat vs vout en mode ready v(VDD_PKG)
.endc
.end
