* Power-up of lna_top from a supply ramp
.include $ROOT/benches/top_harness.spice
.include $ROOT/build/rtl/lna_seq_gates.spice

* Tone from 870 ns, 30 ns before the supply reaches 90%
* The tone sets a step near 12 ps wherever it runs; through the whole ramp it made the run hours long.
Vs VS 0 dc 0 sin(0 8.944m 2.44G 870n)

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

* Run and keep the tone stretch only; `en` marks the supply above 90%
* tmax 1 ns: the tone alone holds the step under 25 ps where it is demodulated.
save v(VS) v(RFOUT_P) v(RFOUT_N) v(VDD_PKG) v(MODE) v(READY)
tran 25p 1410n 870n 1n
linearize

* Write the table
let vs = v(VS)
let vout = v(RFOUT_P)-v(RFOUT_N)
let en = vddc*(v(VDD_PKG) ge 0.9*vddc)
let mode = v(MODE)
let ready = v(READY)
wrdata supply_ramp.dat vs vout en mode ready
.endc
.end
