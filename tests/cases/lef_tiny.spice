* Tiny cell for the LEF and pin-table tests
.subckt lef_tiny EN RF VDD VSS
R1 EN RF 1k
.ends lef_tiny
