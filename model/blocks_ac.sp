* Model block runs, small signal
.param modeq=1 fc=0

* Supply and digital lines
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VENB ENB 0 0
VFC FC 0 {fc*vdd}
VFCB FCB 0 {(1-fc)*vdd}
VMQ MQ 0 {modeq*vdd}

* Each copy is wired as lna_rf: bias_gen's SCM on the copy's common source node (Kelvin, the replicas'
* sources), the cascode gate through the local MIM and the series rsil, the gate trunk between the
* gate-bias network and the core, the source trunk between the core and Ls. The Y-parameters are those of
* the core's own pins (inside the trunks), which the model joins to the trunks, the wire loads and the
* port network. Each copy shorts the core pins it does not drive, as Y-parameters are defined: 1 uF from
* a pin to ground, the trunks and Ls behind it carrying the DC alone; 1 H feeds a driven one.

* Copy A: gate drive, its own supply for the current
VDDA VDD VDDA 0
XBA VDDA 0 EN ENB MQ FC VBA OKA PGA NGA VCA SCMA bias_gen
XFA VBA GOPA GONA FC FCB 0 VDDA fast_charge
XPA EN ENB GOPA GONA VBA VCA PGA NGA VDDA 0 power_down
XKA VCA VCCA cas_net
XRGPA GOPA GPA Rparasitic r={rg_r}
XRGNA GONA GNA Rparasitic r={rg_r}
XCA GPA GNA SPA SNA DPA DNA VCCA 0 lna_core
IGPA 0 GPA dc 0 ac 1
IGNA 0 GNA dc 0 ac 1 180
VDPA VDDA DPA 0
VDNA VDDA DNA 0
VSPA SPA SXPA 0
VSNA SNA SXNA 0
CSPA SXPA 0 1u
CSNA SXNA 0 1u
XRSPA SXPA SOPA Rparasitic r={rs_r}
XRSNA SXNA SONA Rparasitic r={rs_r}
XLSPA SOPA SCMA ind_q10 l={ls}
XLSNA SONA SCMA ind_q10 l={ls}
XLCMA SCMA 0 ind_q10 l={lcm}

* Copy E: source drive, its DC path through 1 H
XBE VDD 0 EN ENB MQ FC VBE OKE PGE NGE VCE SCME bias_gen
XFE VBE GOPE GONE FC FCB 0 VDD fast_charge
XPE EN ENB GOPE GONE VBE VCE PGE NGE VDD 0 power_down
XKE VCE VCCE cas_net
XRGPE GOPE GXPE Rparasitic r={rg_r}
XRGNE GONE GXNE Rparasitic r={rg_r}
XCE GPE GNE SPE SNE DPE DNE VCCE 0 lna_core
VGPE GPE GXPE 0
VGNE GNE GXNE 0
CGPE GXPE 0 1u
CGNE GXNE 0 1u
VDPE VDD DPE 0
VDNE VDD DNE 0
LSPE SPE SXPE 1
LSNE SNE SXNE 1
XRSPE SXPE SOPE Rparasitic r={rs_r}
XRSNE SXNE SONE Rparasitic r={rs_r}
XLSPE SOPE SCME ind_q10 l={ls}
XLSNE SONE SCME ind_q10 l={ls}
XLCME SCME 0 ind_q10 l={lcm}
ISPE 0 SPE dc 0 ac 1
ISNE 0 SNE dc 0 ac 1 180

* Copy F: copy A with both gates 10 mV below the bias, for gm's slope
VDDF VDD VDDF 0
XBF VDDF 0 EN ENB MQ FC VBF OKF PGF NGF VCF SCMF bias_gen
XFF VBF GBPF GBNF FC FCB 0 VDDF fast_charge
XPF EN ENB GBPF GBNF VBF VCF PGF NGF VDDF 0 power_down
XKF VCF VCCF cas_net
XRGPF GBPF GOPF Rparasitic r={rg_r}
XRGNF GBNF GONF Rparasitic r={rg_r}
VOFP GOPF GPF 10m
VOFN GONF GNF 10m
XCF GPF GNF SPF SNF DPF DNF VCCF 0 lna_core
IGPF 0 GPF dc 0 ac 1
IGNF 0 GNF dc 0 ac 1 180
VDPF VDDF DPF 0
VDNF VDDF DNF 0
CSPF SPF 0 1u
CSNF SNF 0 1u
XRSPF SPF SOPF Rparasitic r={rs_r}
XRSNF SNF SONF Rparasitic r={rs_r}
XLSPF SOPF SCMF ind_q10 l={ls}
XLSNF SONF SCMF ind_q10 l={ls}
XLCMF SCMF 0 ind_q10 l={lcm}

* Copy D: drain drive
XBD VDD 0 EN ENB MQ FC VBD OKD PGD NGD VCD SCMD bias_gen
XFD VBD GOPD GONGD FC FCB 0 VDD fast_charge
XPD EN ENB GOPD GONGD VBD VCD PGD NGD VDD 0 power_down
XKD VCD VCCD cas_net
XRGPD GOPD GXPD Rparasitic r={rg_r}
XRGND GONGD GXNGD Rparasitic r={rg_r}
XCD GPD GNGD SPD SND DPD DND VCCD 0 lna_core
VGPD GPD GXPD 0
VGND GNGD GXNGD 0
CGPD GXPD 0 1u
CGND GXNGD 0 1u
VSPD SPD SXPD 0
VSND SND SXND 0
CSPD SXPD 0 1u
CSND SXND 0 1u
XRSPD SXPD SOPD Rparasitic r={rs_r}
XRSND SXND SOND Rparasitic r={rs_r}
XLSPD SOPD SCMD ind_q10 l={ls}
XLSND SOND SCMD ind_q10 l={ls}
XLCMD SCMD 0 ind_q10 l={lcm}
LDPD VDD DPD 1
LDND VDD DND 1
IDPD 0 DPD dc 0 ac 1
IDND 0 DND dc 0 ac 1 180

* Copy C: channel noise
XBC VDD 0 EN ENB MQ FC VBC OKC PGC NGC VCC SCMC bias_gen
XFC VBC GOPC GONC FC FCB 0 VDD fast_charge
XPC EN ENB GOPC GONC VBC VCC PGC NGC VDD 0 power_down
XKC VCC VCCC cas_net
XRGPC GOPC GPC Rparasitic r={rg_r}
XRGNC GONC GNC Rparasitic r={rg_r}
XCC GPC GNC SPC SNC DPC DNC VCCC 0 lna_core
CGPC GPC 0 1u
CGNC GNC 0 1u
CSPC SPC 0 1u
CSNC SNC 0 1u
XRSPC SPC SOPC Rparasitic r={rs_r}
XRSNC SNC SONC Rparasitic r={rs_r}
XLSPC SOPC SCMC ind_q10 l={ls}
XLSNC SONC SCMC ind_q10 l={ls}
XLCMC SCMC 0 ind_q10 l={lcm}
RDPC VDD DPC 1 noisy=0
RDNC VDD DNC 1 noisy=0
VNS NS 0 dc 0 ac 1
RNS NS 0 1 noisy=0

* Output tap alone
XLDP VDD DPT ind_q10 l={ld}
XLDN VDD DNT ind_q10 l={ld}
XRDP VDD DPT 0 rppd w=1u l={rd_l}
XRDN VDD DNT 0 rppd w=1u l={rd_l}
XCD1P DPT OUTP cap_cmim w={cd1_s} l={cd1_s}
XCD1N DNT OUTN cap_cmim w={cd1_s} l={cd1_s}
XCD2P OUTP 0 cap_cmim w={cd2_s} l={cd2_s}
XCD2N OUTN 0 cap_cmim w={cd2_s} l={cd2_s}
XWOP OUTP 0 cparasitic c=30f
XWON OUTN 0 cparasitic c=30f
ROP OUTP 0 50
RON OUTN 0 50
XMIX OUTP OUTN IFP IFN VDD 0 0 mixer_load
IDPT 0 DPT dc 0 ac 1
IDNT 0 DNT dc 0 ac 1 180

* Input capacitor, trunks and wire loads alone, at the corner
VCIN CINX 0 dc 0 ac 1
XCIN CINX 0 cap_cmim w={cin_s} l={cin_s}
VCEX CEXX 0 dc 0 ac 1
XCEX CEXX 0 cap_cmim w={cex_s} l={cex_s}
VRG RGX 0 dc 0 ac 1
XRG RGX 0 Rparasitic r={rg_r}
VRS RSX 0 dc 0 ac 1
XRS RSX 0 Rparasitic r={rs_r}
VWG WGX 0 dc 0 ac 1
XWG WGX 0 cparasitic c={cw_g}
VWS WSX 0 dc 0 ac 1
XWS WSX 0 cparasitic c={cw_s}
VWD WDX 0 dc 0 ac 1
XWD WDX 0 cparasitic c={cw_d}

.control
set num_threads=1

* Tap and the passives alone over the band
op
ac lin 3 2.40G 2.48G
let w = 2*pi*frequency
let ytap = 1/v(DPT)
let htap = v(OUTP)/v(DPT)
let cin_all = imag(-i(VCIN))/w
let rg_all = 1/real(-i(VRG))
let rs_all = 1/real(-i(VRS))
let cwg_all = imag(-i(VWG))/w
let cws_all = imag(-i(VWS))/w
let cwd_all = imag(-i(VWD))/w
let cin = cin_all[1]
let cex_all = imag(-i(VCEX))/w
let cex = cex_all[1]
let rg_trunk = rg_all[1]
let rs_trunk = rs_all[1]
let cw_g = cwg_all[1]
let cw_s = cws_all[1]
let cw_d = cwd_all[1]
echo "cin = $&cin"
echo "cex = $&cex"
echo "rg_trunk = $&rg_trunk"
echo "rs_trunk = $&rs_trunk"
echo "cw_g = $&cw_g"
echo "cw_s = $&cw_s"
echo "cw_d = $&cw_d"
foreach k 0 1 2
  let f_k = frequency[$k]
  let ytap_re = real(ytap[$k])
  let ytap_im = imag(ytap[$k])
  let htap_re = real(htap[$k])
  let htap_im = imag(htap[$k])
  echo "tap_k$k = $&f_k $&ytap_re $&ytap_im $&htap_re $&htap_im"
end

foreach f 0 1
  foreach m 1 0
    alterparam modeq=$m
    alterparam fc=$f
    reset

    * Supply current of the bias path and core
    op
    let idd = i(VDDA)
    echo "idd_m{$m}_fc{$f} = $&idd"

    * Core Y-parameters at 2.44 GHz: into gate, source and drain per volt on each
    ac lin 1 2.44G 2.44G
    let ygg = 1/v(GPA)
    let ysg = -i(VSPA)/v(GPA)
    let ydg = i(VDPA)/v(GPA)
    let ygs = -i(VGPE)/v(SPE)
    let yss = 1/v(SPE)
    let yds = i(VDPE)/v(SPE)
    let ygd = -i(VGPD)/v(DPD)
    let ysd = -i(VSPD)/v(DPD)
    let ydd = 1/v(DPD)
    let gm_low_bias = mag(i(VDPF)/v(GPF))
    echo "gm_offset_m{$m}_fc{$f} = $&gm_low_bias"
    foreach y gg sg dg gs ss ds gd sd dd
      let y_re = real(y$y)
      let y_im = imag(y$y)
      echo "y_{$y}_m{$m}_fc{$f} = $&y_re $&y_im"
    end

    * Channel noise current, both sides in the 1 Ohm senses
    if $f = 0
      noise v(DPC, DNC) VNS lin 1 2.44G 2.44G
      let sid = onoise_spectrum
      echo "onoise_m{$m} = $&sid"
    end
  end
end
.endc

* Cascode gate network of lna_rf: the local MIM at the bias side, the series rsil to the core's pin
.subckt cas_net VCAS VCAS_C
XCVCL VCAS 0 cap_cmim w=30u l=30u
XRVC VCAS VCAS_C 0 rsil w=2u l=4u
.ends cas_net
.end
