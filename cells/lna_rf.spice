* RF path of Cerulean-wake
.subckt lna_rf VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN FC MODE_Q BIAS_OK
+ lg=5.8n ls=0.8n lcm=6n ld=3.7n rdc=1

* Die
XDIE VDD VSS LG_PT LG_NT S_PT S_NT S_CM LDC D_P D_N RFOUT_P RFOUT_N EN FC MODE_Q BIAS_OK lna_die

* Trunk resistance of lna_core
* The capacitance-only extraction leaves out the core's gate and source trunks (0.088 Ohm/sq on Metal3 and
* Metal4): gate 3 Ohm, four 0.3 um trunks in parallel fed at the middle; source 1.3 Ohm. Each sits at
* the die's pin, in series with its coil.
XRGP LG_P LG_PT Rparasitic r=3
XRGN LG_N LG_NT Rparasitic r=3
XRSP S_PT S_P Rparasitic r=1.3
XRSN S_NT S_N Rparasitic r=1.3

* Input match
* Lg 5.8 nH with Cin 4.5 pF. The kit gives the core 140 fF more gate capacitance per side finger by
* finger than merged, 300 MHz of input resonance: the match is centred between the two forms, which an
* input Q near 1.4 tolerates. The drawn die's gate and Lg-side wiring moved it down, so Lg fell from 6.3 nH.
XLGP RFIN_P LG_P ind_q10 l={lg} rdc={rdc}
XLGN RFIN_N LG_N ind_q10 l={lg} rdc={rdc}

* Source degeneration
* Ls 0.8 nH: Re Zin = wT Ls + losses, above 50 Ohm in high mode and below it in low mode
XLSP S_P S_CM ind_q10 l={ls} rdc={rdc}
XLSN S_N S_CM ind_q10 l={ls} rdc={rdc}

* Common-mode tail
* The package's VSS bondwire made the pair's common mode unstable (mu < 0 near 0.9 GHz). The tail carries
* no differential current and lowers the common-mode gain: 4 nH held mu above 1 with 0.5 to 2 nH in each
* supply bondwire, where 2 nH did only up to about 1.2 nH. Loss in the tail made it worse. The drawn die
* needed 5 nH (4 nH: mu 0.992 at 1.8 GHz at the ff, 1.14 V, hot crossing), and 6 nH since the matched bias
* runs more current at ss_hot (5 nH: mu 0.995 at 1.34 GHz there with 2 nH supply bondwires).
XLCM S_CM VSS ind_q10 l={lcm} rdc={rdc}

* Output tank
* Ld 3.7 nH centres the tank between the two netlist forms' drain capacitance
XLDP LDC D_P ind_q10 l={ld} rdc={rdc}
XLDN LDC D_N ind_q10 l={ld} rdc={rdc}
.ends lna_rf
