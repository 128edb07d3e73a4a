* VIN chain with a dead-end branch and a doubled last segment
.subckt ladder VIN VOUT G
X1 VOUT G VIN__end VIN sky130_fd_pr__pfet_01v8 w=1 l=1
Rw0 VIN VIN__n1 10
Rw1 VIN__n1 VIN__n2 20
Rw2 VIN__n2 VIN__n3 30
Rw3 VIN__n3 VIN__end 40
Rw4 VIN__end VIN__n3 40
Rw5 VIN__n2 VIN__spur 50
Cw0 VIN__spur G 4e-15
.ends ladder
