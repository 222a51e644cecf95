* Bench ports and package

* The port halves sit at 290 K through temp=-10.15: ngspice 45 takes a resistor's instance temp in its
* noise as an offset from tnom (27 C).
.subckt rfport E P N noisy=1
X1 E 0 P N rfport_ct noisy={noisy}
.ends rfport

* rfport_ct: the same port with its centre tap at CT, a common-mode EMF through the two halves (25 Ohm)
.subckt rfport_ct E CT P N noisy=1
Ep ep CT E 0 0.5
En en CT E 0 -0.5
Rp ep P 50 temp=-10.15 noisy={noisy}
Rn en N 50 temp=-10.15 noisy={noisy}
.ends rfport_ct

* bondwires: 1 nH with 0.2 Ohm per side, from the package plane PKG (the S11 reference) to the die pins.
.subckt bondwires PKG_P PKG_N RFIN_P RFIN_N
Lp PKG_P bp 1n
Rp bp RFIN_P 0.2
Ln PKG_N bn 1n
Rn bn RFIN_N 0.2
.ends bondwires

* supply_pkg: l (1 nH unless set) with 0.2 Ohm in each of VDD and VSS, from the bench supply to the die pins
.subckt supply_pkg VDD_PKG VDD VSS l=1n
Lvdd VDD_PKG bvdd {l}
Rvdd bvdd VDD 0.2
Lvss 0 bvss {l}
Rvss bvss VSS 0.2
.ends supply_pkg
