* wake: enable to S21 within 1 dB of final, whole circuit (lna_top) as transistors with the sequencer's RTL
* through d_cosim. A -40 dBm 2.44 GHz tone (EMF amplitude 8.944 mV across 100 Ohm) runs throughout.
* Four wake-ups, each after at least 120 ns in power-down (more than three CLK cycles), MODE set at least
* 100 ns before EN: high mode, EN 1 ns after a CLK rising edge (t = 193.5 ns); high mode, EN 1 ns before one
* (879 ns); low mode, 1 ns after (1568.5 ns); low mode, 1 ns before (2254 ns). Each stays on for 560 ns, so
* that a wake-up that fails prints more than the 500 ns limit. Then a fifth wake-up in high mode (2943.5 ns)
* with MODE changes while READY = 1: to low at 3250 ns and back to high at 3650 ns (mode_ns, R9), EN off at
* 4100 ns.
* benches/envelope.py (post) demodulates the tone and prints wake_ns for each wake-up, mode_ns for each MODE
* change, and gain_db after READY.
.include $ROOT/benches/top_harness.spice
.include $ROOT/cells/lna_seq_cosim.spice
Vs VS 0 dc 0 sin(0 8.944m 2.44G)
VENS ens 0 pwl(0 0 193.5n 0 193.6n {vdd} 753.5n {vdd} 753.6n 0 879n 0 879.1n {vdd} 1439n {vdd} 1439.1n 0
+ 1568.5n 0 1568.6n {vdd} 2128.5n {vdd} 2128.6n 0 2254n 0 2254.1n {vdd} 2814n {vdd} 2814.1n 0
+ 2943.5n 0 2943.6n {vdd} 4100n {vdd} 4100.1n 0)
VMODES modes 0 pwl(0 {vdd} 1450n {vdd} 1450.1n 0 2830n 0 2830.1n {vdd} 3250n {vdd} 3250.1n 0
+ 3650n 0 3650.1n {vdd})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
