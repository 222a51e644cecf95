* Model block runs, wake-up

* Supply; EN from power-down at 20 ns
VDD VDD 0 {vdd}
VENS ENS 0 pwl(0 0 20n 0 20.1n {vdd})
VHI HI 0 {vdd}
VLO LO 0 0
VDDP VDD VDDP 0

* The die as lna_rf wires it: LG through the gate trunk and Lg to the 50 Ohm port, S through the source
* trunk and Ls to the coils' joint and the tail, D through Ld from LDC, RFOUT into its port
.subckt wake_copy VDD EN FC MQ OK
XDIE VDD 0 LGP LGN SP SN SCM LDC DP DN RP RN EN FC MQ OK lna_die
XRGP LGP LXP Rparasitic r={rg_r}
XRGN LGN LXN Rparasitic r={rg_r}
XLGP PP LXP ind_q10 l={lg}
XLGN PN LXN ind_q10 l={lg}
RPP PP 0 50
RPN PN 0 50
XRSP SP SXP Rparasitic r={rs_r}
XRSN SN SXN Rparasitic r={rs_r}
XLSP SXP SCM ind_q10 l={ls}
XLSN SXN SCM ind_q10 l={ls}
XLCM SCM 0 ind_q10 l={lcm}
XLDP LDC DP ind_q10 l={ld}
XLDN LDC DN ind_q10 l={ld}
RRP RP 0 50
RRN RN 0 50
.ends wake_copy

* Switches closed while EN = 1, as the sequencer holds them; the high-mode copy has its own supply for
* the power-down current
XHF VDDP ENS ENS HI OKHF wake_copy
XLF VDD ENS ENS LO OKLF wake_copy

* Switches open throughout
XHR VDD ENS LO HI OKHR wake_copy
XLR VDD ENS LO LO OKLR wake_copy

.control
set num_threads=1
save v(ENS) v(OKHF) v(OKLF) v(OKHR) v(OKLR) i(VDDP)
save v(xhf.xdie.g_p) v(xlf.xdie.g_p) v(xhr.xdie.g_p) v(xlr.xdie.g_p)

* Wake-up to 200 ns in 0.5 ns steps at most: the start-up and the copies with the switches closed
tran 0.1n 200n 0 0.5n

* Power-down current before EN
let ipd = -1
meas tran ipd avg i(VDDP) from=5n to=19n
echo "idd_pd = $&ipd"

* Start-up: BIAS_OK after EN, each copy
let ten = -1
meas tran ten when v(ENS)=0.6 rise=1
foreach c hf lf hr lr
  let tok = -1
  meas tran tok when v(ok$c)=0.6 rise=1
  echo "bias_ok_$c = $&ten $&tok"
end

* Gate settling of the copies with the switches closed: the times to 20%, 80%, 90% and 99% of the final
* gate voltage
foreach c hf lf
  let gfinal = -1
  meas tran gfinal avg v(x{$c}.xdie.g_p) from=150n to=200n
  let t20 = -1
  meas tran t20 when v(x{$c}.xdie.g_p)=0.20*gfinal rise=1
  let t80 = -1
  meas tran t80 when v(x{$c}.xdie.g_p)=0.80*gfinal rise=1
  let t90 = -1
  meas tran t90 when v(x{$c}.xdie.g_p)=0.90*gfinal rise=1
  let t99 = -1
  meas tran t99 when v(x{$c}.xdie.g_p)=0.99*gfinal rise=1
  echo "gate_$c = $&gfinal $&t20 $&t80 $&t90 $&t99"
end

* Gate settling through Rb, the same times
* 1500 ns in steps of 2 ns at most: at that step the 99% point of a copy through Rb moved 0.05 ns, where a
* fast copy's moved 0.15 ns.
tran 0.1n 1500n 0 2n
foreach c hr lr
  let gfinal = -1
  meas tran gfinal avg v(x{$c}.xdie.g_p) from=1400n to=1500n
  let t20 = -1
  meas tran t20 when v(x{$c}.xdie.g_p)=0.20*gfinal rise=1
  let t80 = -1
  meas tran t80 when v(x{$c}.xdie.g_p)=0.80*gfinal rise=1
  let t90 = -1
  meas tran t90 when v(x{$c}.xdie.g_p)=0.90*gfinal rise=1
  let t99 = -1
  meas tran t99 when v(x{$c}.xdie.g_p)=0.99*gfinal rise=1
  echo "gate_$c = $&gfinal $&t20 $&t80 $&t90 $&t99"
end
.endc
.end
