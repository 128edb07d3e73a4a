v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=0.18
W=55
nf=11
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
C {devices/iopin.sym} 20 30 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -20 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 20 -30 0 0 {name=p3 lab=S}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=S}
