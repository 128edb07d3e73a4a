v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 80 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 380 0 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 380 -120 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 380 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN
L=0.15
W=2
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
N 80 0 160 0 {lab=IN}
N 160 -60 160 0 {lab=IN}
N 160 0 160 60 {lab=IN}
N 160 -60 180 -60 {lab=IN}
N 160 60 180 60 {lab=IN}
N 220 -30 220 0 {lab=OUT}
N 220 0 220 30 {lab=OUT}
N 220 0 380 0 {lab=OUT}
N 220 -90 220 -120 {lab=VDD}
N 220 -120 300 -120 {lab=VDD}
N 220 -60 300 -60 {lab=VDD}
N 300 -60 300 -120 {lab=VDD}
N 300 -120 380 -120 {lab=VDD}
N 220 90 220 120 {lab=VSS}
N 220 120 300 120 {lab=VSS}
N 220 60 300 60 {lab=VSS}
N 300 60 300 120 {lab=VSS}
N 300 120 380 120 {lab=VSS}
