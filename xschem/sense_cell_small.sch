v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -20 0 1 {name=p1 lab=TP}
C {devices/ipin.sym} 80 -100 0 0 {name=p2 lab=P}
C {devices/ipin.sym} 80 40 0 0 {name=p3 lab=PB}
C {devices/iopin.sym} 580 100 0 0 {name=p4 lab=W}
C {devices/ipin.sym} 80 220 0 0 {name=p5 lab=G}
C {devices/iopin.sym} 580 160 0 0 {name=p6 lab=D}
C {devices/iopin.sym} 580 -160 0 0 {name=p7 lab=VIN}
C {devices/iopin.sym} 580 290 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3
L=0.25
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
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=M2
L=0.35
W=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 220 0 0 {name=M1
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 -130 220 -160 {lab=VIN}
N 220 -160 320 -160 {lab=VIN}
N 320 -160 580 -160 {lab=VIN}
N 220 -100 320 -100 {lab=VIN}
N 320 -160 320 -100 {lab=VIN}
N 320 -100 320 40 {lab=VIN}
N 220 40 320 40 {lab=VIN}
N 80 -100 180 -100 {lab=P}
N 220 -70 220 -20 {lab=TP}
N 220 -20 220 10 {lab=TP}
N 80 -20 220 -20 {lab=TP}
N 80 40 180 40 {lab=PB}
N 220 70 220 100 {lab=W}
N 220 100 580 100 {lab=W}
N 80 220 360 220 {lab=G}
N 400 190 400 160 {lab=D}
N 400 160 580 160 {lab=D}
N 400 250 400 290 {lab=VSS}
N 400 290 500 290 {lab=VSS}
N 400 220 500 220 {lab=VSS}
N 500 220 500 290 {lab=VSS}
N 500 290 580 290 {lab=VSS}
