* Interconnect between blocks

* A run's inductance, as the stability bench sets it; zero elsewhere.
.subckt wire A B l=0
L1 A B {l}
.ends wire
