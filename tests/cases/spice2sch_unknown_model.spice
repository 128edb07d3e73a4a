.subckt odd A B
XM1 A B B B sky130_fd_pr__nfet_09v9 W=1 L=0.15 nf=1 m=1
.ends
