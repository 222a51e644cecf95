* Model block runs, small signal

* Supply and digital lines; the runs below set MODE_Q and FC
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VFC FC 0 0
VMQ MQ 0 {vdd}

* The die's Y matrix at its pins LG, S, D and RFOUT of each side, both sides driven in antiphase. Each
* copy meters every pin with a 0 V source, and the driven pin's source carries the 1 V drive. The pins
* the copy does not drive are shorted as Y-parameters are defined, and the DC reaches them as in lna_rf:
* S through the source trunk and Ls to the coils' joint and the tail, D through Ld from LDC, LG and
* RFOUT at 0 V as the ports hold them.
.subckt die_copy VDD EN FC MQ LGP LGN SP SN SXP SXN DP DN DXP DXN RP RN offset=0
XDIE VDD 0 LGP LGN SP SN SCM LDC DP DN RP RN EN FC MQ OK lna_die
CSP SXP 0 1m
CSN SXN 0 1m
XRSP SXP SOP Rparasitic r={rs_r}
XRSN SXN SON Rparasitic r={rs_r}
XLSP SOP JOINT ind_q10 l={ls}
XLSN SON JOINT ind_q10 l={ls}
XLCM JOINT 0 ind_q10 l={lcm}
CDP DXP 0 1m
CDN DXN 0 1m
XLDP LDC DXP ind_q10 l={ld}
XLDN LDC DXN ind_q10 l={ld}
* The offset holds the replicas' return below the coils' joint, and VB and the gates fall with it
VOFF JOINT SCM {offset}
.ends die_copy

* Copy G: LG drive, its own supply for the current
VDDG VDD VDDG 0
XG VDDG EN FC MQ LGPG LGNG SPG SNG SXPG SXNG DPG DNG DXPG DXNG RPG RNG die_copy
VLPG LGPG 0 dc 0 ac 1
VLNG LGNG 0 dc 0 ac 1 180
VSPG SPG SXPG 0
VSNG SNG SXNG 0
VDPG DPG DXPG 0
VDNG DNG DXNG 0
VRPG RPG 0 0
VRNG RNG 0 0

* Copy S: source drive
XS VDD EN FC MQ LGPS LGNS SPS SNS SXPS SXNS DPS DNS DXPS DXNS RPS RNS die_copy
VLPS LGPS 0 0
VLNS LGNS 0 0
VSPS SPS SXPS dc 0 ac 1
VSNS SNS SXNS dc 0 ac 1 180
VDPS DPS DXPS 0
VDNS DNS DXNS 0
VRPS RPS 0 0
VRNS RNS 0 0

* Copy D: drain drive
XD VDD EN FC MQ LGPD LGND SPD SND SXPD SXND DPD DND DXPD DXND RPD RND die_copy
VLPD LGPD 0 0
VLND LGND 0 0
VSPD SPD SXPD 0
VSND SND SXND 0
VDPD DPD DXPD dc 0 ac 1
VDND DND DXND dc 0 ac 1 180
VRPD RPD 0 0
VRND RND 0 0

* Copy O: RFOUT drive
XO VDD EN FC MQ LGPO LGNO SPO SNO SXPO SXNO DPO DNO DXPO DXNO RPO RNO die_copy
VLPO LGPO 0 0
VLNO LGNO 0 0
VSPO SPO SXPO 0
VSNO SNO SXNO 0
VDPO DPO DXPO 0
VDNO DNO DXNO 0
VRPO RPO 0 dc 0 ac 1
VRNO RNO 0 dc 0 ac 1 180

* Copy F: copy G with the bias 10 mV lower, for gm's slope
XF VDD EN FC MQ LGPF LGNF SPF SNF SXPF SXNF DPF DNF DXPF DXNF RPF RNF die_copy offset=10m
VLPF LGPF 0 dc 0 ac 1
VLNF LGNF 0 dc 0 ac 1 180
VSPF SPF SXPF 0
VSNF SNF SXNF 0
VDPF DPF DXPF 0
VDNF DNF DXNF 0
VRPF RPF 0 0
VRNF RNF 0 0

* Copy C: noise current at the drain pins, into 1 Ohm senses with the other pins shorted
XC VDD EN FC MQ 0 0 SXPC SXNC SXPC SXNC DPC DNC DXPC DXNC 0 0 die_copy
RDPC DPC DXPC 1 noisy=0
RDNC DNC DXNC 1 noisy=0
VNS NS 0 dc 0 ac 1
RNS NS 0 1 noisy=0

* Output load alone: the mixer's switch quad, LO held as the benches hold it
VOP OUTP 0 dc 0 ac 1
VON OUTN 0 dc 0 ac 1 180
XMIX OUTP OUTN IFP IFN VDD 0 0 mixer_load

* Trunks alone, at the corner
VRG RGX 0 dc 0 ac 1
XRG RGX 0 Rparasitic r={rg_r}
VRS RSX 0 dc 0 ac 1
XRS RSX 0 Rparasitic r={rs_r}

.control
set num_threads=1

* Output load and trunks alone over the band
op
let supply = v(VDD)
set supply = $&supply
ac lin 3 2.40G 2.48G
let yload = -i(VOP)
let rg_all = 1/real(-i(VRG))
let rs_all = 1/real(-i(VRS))
let rg_trunk = rg_all[1]
let rs_trunk = rs_all[1]
echo "rg_trunk = $&rg_trunk"
echo "rs_trunk = $&rs_trunk"
foreach k 0 1 2
  let f_k = frequency[$k]
  let yload_re = real(yload[$k])
  let yload_im = imag(yload[$k])
  echo "load_k$k = $&f_k $&yload_re $&yload_im"
end

* Set the lines by alter: a reset for each mode would read the netlist again
foreach f 0 1
  foreach m 1 0
    if $m = 1
      alter VMQ dc = $supply
    else
      alter VMQ dc = 0
    end
    if $f = 1
      alter VFC dc = $supply
    else
      alter VFC dc = 0
    end

    * Supply current of the die, and the gate at the bias and with the bias lowered
    op
    let idd = i(VDDG)
    let gate = v(xg.xdie.g_p)
    let gate_low = v(xf.xdie.g_p)
    echo "idd_m{$m}_fc{$f} = $&idd"
    echo "gate_m{$m}_fc{$f} = $&gate $&gate_low"

    * Y matrix at 2.44 GHz: the current into each pin per volt on the driven one
    ac lin 1 2.44G 2.44G
    let ygg = -i(VLPG)
    let ysg = -i(VSPG)
    let ydg = -i(VDPG)
    let yog = -i(VRPG)
    let ygs = -i(VLPS)
    let yss = -i(VSPS)
    let yds = -i(VDPS)
    let yos = -i(VRPS)
    let ygd = -i(VLPD)
    let ysd = -i(VSPD)
    let ydd = -i(VDPD)
    let yod = -i(VRPD)
    let ygo = -i(VLPO)
    let yso = -i(VSPO)
    let ydo = -i(VDPO)
    let yoo = -i(VRPO)
    let gm_low_bias = mag(-i(VDPF))
    echo "gm_offset_m{$m}_fc{$f} = $&gm_low_bias"
    foreach y gg sg dg og gs ss ds os gd sd dd od go so do oo
      let y_re = real(y$y)
      let y_im = imag(y$y)
      echo "y_{$y}_m{$m}_fc{$f} = $&y_re $&y_im"
    end

    * Noise current at the drain pins, both sides in the 1 Ohm senses
    if $f = 0
      noise v(DPC, DNC) VNS lin 1 2.44G 2.44G
      let sid = onoise_spectrum
      echo "onoise_m{$m} = $&sid"
    end
  end
end
.endc
.end
