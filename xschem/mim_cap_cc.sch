v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -100 -60 240 -60 {lab=TOP}
N -100 60 240 60 {lab=BOT}
N 0 -60 0 -30 {lab=TOP}
N 0 30 0 60 {lab=BOT}
N 80 -60 80 -30 {lab=TOP}
N 80 30 80 60 {lab=BOT}
N 160 -60 160 -30 {lab=TOP}
N 160 30 160 60 {lab=BOT}
N 240 -60 240 -30 {lab=TOP}
N 240 30 240 60 {lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 0 0 0 {name=C2 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C3 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C4 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {devices/iopin.sym} -100 -60 0 1 {name=p1 lab=TOP}
C {devices/iopin.sym} -100 60 0 1 {name=p2 lab=BOT}
