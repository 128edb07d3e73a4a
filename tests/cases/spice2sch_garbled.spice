.subckt odd A B
XM1 A B B B sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf m=1
.ends
