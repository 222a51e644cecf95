* Inductor with a Q of 10 at 2.44 GHz

* The kit has no inductor model. The resistors are noisy, so the loss counts in .noise.
* rdc sets the DC resistance as a share of the 2.44 GHz loss (1: all of it in series). The rest of the
* loss sits across the coil, where it counts at 2.44 GHz but carries no DC drop. The series resistor keeps
* 0.1% of the loss at rdc = 0.
.subckt ind_q10 A B l=1n rdc=1
L1 A M {l}
R1 M B {max(rdc, 1e-3)*2*3.141592653589793*2.44e9*l/10}
R2 A M {(2*3.141592653589793*2.44e9*l)**2/max((1-rdc)*2*3.141592653589793*2.44e9*l/10, 1e-12)}
.ends ind_q10
