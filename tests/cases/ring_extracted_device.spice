* ring with a stray transistor
.subckt ring NW
Cw0 NW untied_substrate 4.67456e-15
X0 NW NW NW NW sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends ring
