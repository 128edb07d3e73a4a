* triangle on VIN between the pin and two device sources
.subckt triangle VIN VOUT G
X1 d1 G VIN__a VIN sky130_fd_pr__pfet_01v8 w=1 l=1
X2 d2 G VIN__b VIN sky130_fd_pr__pfet_01v8 w=1 l=1
Rw9 VOUT VOUT__x 5
Rw0 VIN VIN__a 100
Rw1 VIN VIN__b 50
Rw2 VIN__a VIN__b 960
.ends triangle
