* ind_q10: lumped inductor with a Q of 10 at 2.44 GHz (the kit has no inductor model).
* Ideal L in series with R = 2*pi*2.44e9*l/10; the resistor is noisy (ngspice default), so the
* inductor's loss counts in .noise. Stands for Lg, Ls and Ld outside the drawn core.
.subckt ind_q10 A B l=1n
L1 A M {l}
R1 M B {2*3.141592653589793*2.44e9*l/10}
.ends ind_q10
