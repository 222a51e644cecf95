* Inductor with a Q of 10 at 2.44 GHz

* The kit has no inductor model. The series resistor is noisy, so the loss counts in .noise.
.subckt ind_q10 A B l=1n
L1 A M {l}
R1 M B {2*3.141592653589793*2.44e9*l/10}
.ends ind_q10
