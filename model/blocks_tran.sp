* Model block runs, wake-up

* Supply; EN from power-down at 20 ns
VDD VDD 0 {vdd}
VENS ENS 0 pwl(0 0 20n 0 20.1n {vdd})
VENBS ENBS 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
VHI HI 0 {vdd}
VLO LO 0 0
VDDP VDD VDDP 0

* Bias path and core as lna_rf wires them, each gate loaded by Cin and the 50 Ohm port: bias_gen's SCM on
* the common source node, the cascode gate through the local MIM and the series rsil, the trunks and the
* wire loads
.subckt wake_copy VDD EN ENB FC FCB MQ OK GP GN ls=0.8n lcm=4n cin_s=55u cex_s=8u rg_r=3 rs_r=1.3 cw_g=10f
+ cw_s=10f cw_d=10f
XB VDD 0 EN ENB MQ FC VB OK PG NG VC SCM bias_gen
XF VB GP GN FC FCB 0 VDD fast_charge
XP EN ENB GP GN VB VC PG NG VDD 0 power_down
XCVCL VC 0 cap_cmim w=30u l=30u
XRVC VC VCC 0 rsil w=2u l=4u
XRGP GP GPC Rparasitic r={rg_r}
XRGN GN GNC Rparasitic r={rg_r}
XRSP SPC SP Rparasitic r={rs_r}
XRSN SNC SN Rparasitic r={rs_r}
XC GPC GNC SPC SNC DP DN VCC 0 lna_core
XCINP GP LP cap_cmim w={cin_s} l={cin_s}
XCINN GN LN cap_cmim w={cin_s} l={cin_s}
RPP LP 0 50
RPN LN 0 50
XCEXP GP SP cap_cmim w={cex_s} l={cex_s}
XCEXN GN SN cap_cmim w={cex_s} l={cex_s}
XLSP SP SCM ind_q10 l={ls}
XLSN SN SCM ind_q10 l={ls}
XLCM SCM 0 ind_q10 l={lcm}
XWGP GP 0 cparasitic c={cw_g}
XWGN GN 0 cparasitic c={cw_g}
XWSP SP 0 cparasitic c={cw_s}
XWSN SN 0 cparasitic c={cw_s}
XWDP DP 0 cparasitic c={cw_d}
XWDN DN 0 cparasitic c={cw_d}
* Drains through Ld's loss, about 6 Ohm (3.7 nH at a Q of 10)
RDP VDD DP 6
RDN VDD DN 6
.ends wake_copy

* Switches closed while EN = 1, as the sequencer holds them; the high-mode copy has its own supply for
* the power-down current
XHF VDDP ENS ENBS ENS ENBS HI OKHF GHF GHFN wake_copy ls={ls} lcm={lcm} cin_s={cin_s} cex_s={cex_s} rg_r={rg_r} rs_r={rs_r}
+ cw_g={cw_g} cw_s={cw_s} cw_d={cw_d}
XLF VDD ENS ENBS ENS ENBS LO OKLF GLF GLFN wake_copy ls={ls} lcm={lcm} cin_s={cin_s} cex_s={cex_s} rg_r={rg_r} rs_r={rs_r}
+ cw_g={cw_g} cw_s={cw_s} cw_d={cw_d}

* Switches open throughout
XHR VDD ENS ENBS LO HI HI OKHR GHR GHRN wake_copy ls={ls} lcm={lcm} cin_s={cin_s} cex_s={cex_s} rg_r={rg_r} rs_r={rs_r}
+ cw_g={cw_g} cw_s={cw_s} cw_d={cw_d}
XLR VDD ENS ENBS LO HI LO OKLR GLR GLRN wake_copy ls={ls} lcm={lcm} cin_s={cin_s} cex_s={cex_s} rg_r={rg_r} rs_r={rs_r}
+ cw_g={cw_g} cw_s={cw_s} cw_d={cw_d}

.control
set num_threads=1
save v(ENS) v(OKHF) v(OKLF) v(OKHR) v(OKLR) v(GHF) v(GLF) v(GHR) v(GLR) i(VDDP)
tran 0.1n 1500n 0 0.5n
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

* Gate settling: the times to 20%, 80%, 90% and 99% of the final gate voltage, each copy
foreach c hf lf hr lr
  let gfinal = -1
  meas tran gfinal avg v(g$c) from=1400n to=1500n
  let t20 = -1
  meas tran t20 when v(g$c)=0.20*gfinal rise=1
  let t80 = -1
  meas tran t80 when v(g$c)=0.80*gfinal rise=1
  let t90 = -1
  meas tran t90 when v(g$c)=0.90*gfinal rise=1
  let t99 = -1
  meas tran t99 when v(g$c)=0.99*gfinal rise=1
  echo "gate_$c = $&gfinal $&t20 $&t80 $&t90 $&t99"
end
.endc
.end
