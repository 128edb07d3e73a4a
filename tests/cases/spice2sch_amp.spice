.subckt amp IN OUT VDD VSS
* INPUT: lvt device, two fingers
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=2 m=3
* LOAD
XM2 OUT BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 m=1
XM3 BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 m=1
XRB BIAS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=2 m=2
* bias node bypass
XC1 BIAS VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=2
.ends
