v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -160 0 1 {name=p1 lab=S}
C {devices/ipin.sym} 80 -60 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 1120 -60 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 80 220 0 0 {name=p4 lab=C}
C {devices/ipin.sym} 80 260 0 0 {name=p5 lab=CB}
C {devices/iopin.sym} 80 340 0 1 {name=p6 lab=VIN}
C {devices/iopin.sym} 80 380 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M1P
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {transmission_gate_mux.sym} 420 100 0 0 {name=XSP}
C {devices/lab_wire.sym} 320 20 3 0 {name=l1 lab=DP}
C {devices/lab_pin.sym} 320 100 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 520 100 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 520 120 0 1 {name=l4 lab=VSS}
C {transmission_gate_mux.sym} 860 -60 0 1 {name=XSN}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 760 -40 0 0 {name=l6 lab=VSS}
N 80 -160 320 -160 {lab=S}
N 320 -160 320 -90 {lab=S}
N 320 -160 400 -160 {lab=S}
N 320 -60 400 -60 {lab=S}
N 400 -60 400 -160 {lab=S}
N 400 -160 1000 -160 {lab=S}
N 1000 -160 1000 -80 {lab=S}
N 1000 -80 960 -80 {lab=S}
N 80 -60 280 -60 {lab=G}
N 320 -30 320 80 {lab=DP}
N 320 120 260 120 {lab=C}
N 260 120 260 220 {lab=C}
N 80 220 260 220 {lab=C}
N 260 220 660 220 {lab=C}
N 660 220 660 -80 {lab=C}
N 660 -80 760 -80 {lab=C}
N 520 80 600 80 {lab=CB}
N 600 80 600 260 {lab=CB}
N 80 260 600 260 {lab=CB}
N 600 260 980 260 {lab=CB}
N 980 260 980 -40 {lab=CB}
N 980 -40 960 -40 {lab=CB}
N 960 -60 1120 -60 {lab=D}
