* Bench ports and package, shared by the RF benches (bench elements, outside the IP).
* rfport: the EMF V(E) across a 100 Ohm differential port, through an ideal centre-tapped balun; the two
* 50 Ohm halves are held at 290 K (16.85 C) at every corner, so that NF = inoise^2 / (4 k 290 K 100 Ohm).
* ngspice 45 reads a resistor's instance temp as an offset from tnom (27 C) in its noise: temp=-10.15 gives
* 16.85 C at every .temp (docs/notes.md); benches/rfcheck.sp holds this to a known answer at every corner.
* With V(E) = 0 the port is a 100 Ohm differential load (25 Ohm common mode), as at the output; the load of a
* noise figure is noiseless (noisy=0), as the definition of the noise factor takes it.
.subckt rfport E P N noisy=1
Ep ep 0 E 0 0.5
En en 0 E 0 -0.5
Rp ep P 50 temp=-10.15 noisy={noisy}
Rn en N 50 temp=-10.15 noisy={noisy}
.ends rfport

* bondwires: 1 nH with 0.2 Ohm per side, from the package plane PKG (the S11 reference) to the die pins.
.subckt bondwires PKG_P PKG_N RFIN_P RFIN_N
Lp PKG_P bp 1n
Rp bp RFIN_P 0.2
Ln PKG_N bn 1n
Rn bn RFIN_N 0.2
.ends bondwires
