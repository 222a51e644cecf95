* Wake-up of lna_top with the sequencer's RTL
.include $ROOT/benches/top_harness.spice
.include $ROOT/cells/lna_seq_cosim.spice

* Tone at -40 dBm: 8.944 mV EMF across 100 Ohm
Vs VS 0 dc 0 sin(0 8.944m 2.44G)

* Four wakes of 560 ns (high, high, low, low; EN 1 ns after, then before, a CLK edge), then a fifth with
* MODE changes while READY = 1. A wake that fails then prints more than the 500 ns limit.
VENS ens 0 pwl(0 0 193.5n 0 193.6n {vdd} 753.5n {vdd} 753.6n 0 879n 0 879.1n {vdd} 1439n {vdd} 1439.1n 0
+ 1568.5n 0 1568.6n {vdd} 2128.5n {vdd} 2128.6n 0 2254n 0 2254.1n {vdd} 2814n {vdd} 2814.1n 0
+ 2943.5n 0 2943.6n {vdd} 4100n {vdd} 4100.1n 0)
VMODES modes 0 pwl(0 {vdd} 1450n {vdd} 1450.1n 0 2830n 0 2830.1n {vdd} 3250n {vdd} 3250.1n 0
+ 3650n 0 3650.1n {vdd})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Integrate by trapezoids at reltol 1e-3: gear's damping of the tone read the gain 0.21 dB low at that
* tolerance, the trapezoids read it within 0.04 dB of gear at 1e-4, four times faster (doc/notes.md).
option method=trap reltol=1e-3
tran 25p 4120n 0 25p
linearize
let vs = v(VS)
let vout = v(RFOUT_P)-v(RFOUT_N)
let en = v(EN)
let mode = v(MODE)
let ready = v(READY)
wrdata wake.dat vs vout en mode ready
.endc
.end
