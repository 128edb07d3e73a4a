v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -80 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 740 80 0 0 {name=p2 lab=Z}
C {devices/ipin.sym} 80 0 0 0 {name=p3 lab=G}
C {devices/ipin.sym} 740 0 0 1 {name=p4 lab=GB}
C {devices/iopin.sym} 500 0 0 1 {name=p5 lab=WELL}
C {devices/iopin.sym} 300 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 2 0 {name=MP
L=0.35
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 80 -80 220 -80 {lab=A}
N 220 -80 600 -80 {lab=A}
N 220 -30 220 -80 {lab=A}
N 600 -30 600 -80 {lab=A}
N 220 30 220 80 {lab=Z}
N 220 80 600 80 {lab=Z}
N 600 30 600 80 {lab=Z}
N 600 80 740 80 {lab=Z}
N 80 0 180 0 {lab=G}
N 640 0 740 0 {lab=GB}
N 220 0 300 0 {lab=VSS}
N 600 0 500 0 {lab=WELL}
