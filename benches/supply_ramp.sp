* Power-up of lna_top from a supply ramp
.include $ROOT/benches/top_harness.spice
.include $ROOT/build/rtl/lna_seq_gates.spice

* Tone from 600 ns, before READY rises (supply at 0.72 V)
* The tone sets a step near 12 ps wherever it runs; through the whole ramp it made the run hours long.
Vs VS 0 dc 0 sin(0 8.944m 2.44G 600n)

* Pins tied to the supply
VENS ens VDD_PKG 0
VMODES modes VDD_PKG 0

.csparam vddc = {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp the harness supply
* The harness holds VDD at dc {vdd}: give it a ramp from 0 V in place.
let ramp = vector(4)
let ramp[1] = 0
let ramp[2] = 1u
let ramp[3] = vddc
alter @VDD[pwl] = ramp

* Run and keep the tone stretch only
* tmax 1 ns: the tone alone holds the step under 25 ps where it is demodulated.
save v(VS) v(RFOUT_P) v(RFOUT_N) v(VDD_PKG) v(MODE) v(READY)
tran 25p 1410n 600n 1n
linearize

* Write the table
let vs = v(VS)
let vout = v(RFOUT_P)-v(RFOUT_N)
let mode = v(MODE)
let ready = v(READY)

* Judge from the supply's 90% point, then from the tone's start, where READY's rise is inside the table
let en = vddc*(v(VDD_PKG) ge 0.9*vddc)
wrdata supply_ramp.dat vs vout en mode ready
let en = vddc*(time ge 620n)
wrdata ready_check.dat vs vout en mode ready
.endc
.end
