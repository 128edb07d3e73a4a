v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -480 760 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -480 800 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -480 230 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -480 490 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -480 620 0 0 {name=p5 lab=C}
C {devices/ipin.sym} 100 -80 0 0 {name=p6 lab=P}
C {devices/iopin.sym} 100 -120 0 1 {name=p7 lab=TP}
C {devices/ipin.sym} 700 -30 0 1 {name=p8 lab=IN0}
C {devices/ipin.sym} 180 700 0 0 {name=p9 lab=IN1}
C {devices/ipin.sym} 760 700 0 0 {name=p10 lab=IN2}
C {devices/ipin.sym} 1000 900 0 0 {name=p11 lab=IN3}
C {devices/iopin.sym} 2100 -60 0 0 {name=p12 lab=MON_N}
C {devices/iopin.sym} 2100 180 0 0 {name=p13 lab=MON_P}
C {devices/iopin.sym} 2300 460 0 0 {name=p14 lab=MON_VT}
C {devices/iopin.sym} 2300 640 0 0 {name=p15 lab=MON_VS}
C {devices/iopin.sym} 2100 760 0 0 {name=p16 lab=MON_PL}
T {SENSE CELL AND MULTIPLEXER} -480 -240 0 0 0.6 0.6 {}
T {MONITORS} 1640 -160 0 0 0.6 0.6 {}
C {inverter_decode.sym} 200 0 0 1 {name=XIP}
C {devices/lab_pin.sym} 100 -10 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 100 10 0 0 {name=l2 lab=VSS}
C {sense_cell_probe.sym} 500 0 0 0 {name=XSC}
C {devices/lab_pin.sym} 600 10 0 1 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 600 30 0 1 {name=l4 lab=VSS}
C {devices/lab_wire.sym} 340 10 0 0 {name=l5 lab=PB}
C {transmission_gate_mux.sym} 160 200 0 1 {name=XSA0}
C {transmission_gate_mux.sym} 560 200 0 0 {name=XSA1}
C {devices/lab_pin.sym} 60 200 0 0 {name=l6 lab=VIN}
C {devices/lab_pin.sym} 60 220 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 660 200 0 1 {name=l8 lab=VIN}
C {devices/lab_pin.sym} 660 220 0 1 {name=l9 lab=VSS}
C {devices/lab_wire.sym} 360 120 3 0 {name=l10 lab=W}
C {devices/lab_wire.sym} 240 320 0 0 {name=l11 lab=X0}
C {devices/lab_wire.sym} 700 320 0 0 {name=l12 lab=X1}
C {inverter_decode.sym} -340 270 0 1 {name=XIA}
C {devices/lab_pin.sym} -440 260 0 0 {name=l13 lab=VIN}
C {devices/lab_pin.sym} -440 280 0 0 {name=l14 lab=VSS}
C {devices/lab_wire.sym} -120 280 0 0 {name=l15 lab=AB}
C {transmission_gate_mux.sym} -40 460 0 1 {name=XSB0}
C {transmission_gate_mux.sym} 360 460 0 0 {name=XSB1}
C {transmission_gate_mux.sym} 760 460 0 1 {name=XSB2}
C {transmission_gate_mux.sym} 1160 460 0 0 {name=XSB3}
C {devices/lab_pin.sym} -140 460 0 0 {name=l16 lab=VIN}
C {devices/lab_pin.sym} -140 480 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 460 460 0 1 {name=l18 lab=VIN}
C {devices/lab_pin.sym} 460 480 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 660 460 0 0 {name=l20 lab=VIN}
C {devices/lab_pin.sym} 660 480 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l22 lab=VIN}
C {devices/lab_pin.sym} 1260 480 0 1 {name=l23 lab=VSS}
C {inverter_decode.sym} -340 530 0 1 {name=XIB}
C {devices/lab_pin.sym} -440 520 0 0 {name=l24 lab=VIN}
C {devices/lab_pin.sym} -440 540 0 0 {name=l25 lab=VSS}
C {devices/lab_wire.sym} -120 540 0 0 {name=l26 lab=BB}
C {devices/lab_wire.sym} 1000 -10 0 0 {name=l27 lab=D0}
C {devices/lab_wire.sym} 300 600 0 0 {name=l28 lab=D1}
C {devices/lab_wire.sym} 900 620 3 0 {name=l29 lab=D2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=M11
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 700 0 0 {name=M12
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 900 0 0 {name=M13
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 780 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=MN1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 0 0 0 {name=MN2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 80 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 260 0 0 {name=MP1
L=0.35
W=10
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
C {devices/lab_pin.sym} 1820 260 0 1 {name=l33 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 1900 260 0 0 {name=MP2
L=0.35
W=10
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
C {devices/lab_pin.sym} 2020 260 0 1 {name=l34 lab=VIN}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 520 0 0 {name=MV1
L=0.15
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 520 0 0 {name=MV2
L=0.15
W=5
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MV3
L=0.15
W=5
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
C {devices/lab_pin.sym} 1720 600 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 2220 520 0 1 {name=l37 lab=VSS}
C {devices/lab_wire.sym} 1060 650 0 0 {name=l30 lab=D3}
C {inverter_decode.sym} -340 660 0 1 {name=XIC}
C {devices/lab_pin.sym} -440 650 0 0 {name=l38 lab=VIN}
C {devices/lab_pin.sym} -440 670 0 0 {name=l39 lab=VSS}
C {devices/lab_wire.sym} -120 1040 0 0 {name=l40 lab=CB}
C {low_range_branch.sym} 1220 680 0 0 {name=XLB}
C {devices/lab_pin.sym} 1320 680 0 1 {name=l41 lab=VIN}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l42 lab=VSS}
C {devices/lab_wire.sym} 1160 840 0 0 {name=l43 lab=D3N}
C {devices/lab_pin.sym} 1240 980 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 820 0 0 {name=MPL1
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 820 0 0 {name=MPL2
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
C {devices/lab_pin.sym} 1680 900 0 0 {name=l45 lab=VSS}
N 100 -120 380 -120 {lab=TP}
N 380 -120 380 -30 {lab=TP}
N 380 -30 400 -30 {lab=TP}
N 100 -80 340 -80 {lab=P}
N 340 -80 340 -10 {lab=P}
N 300 -10 340 -10 {lab=P}
N 340 -10 400 -10 {lab=P}
N 300 10 400 10 {lab=PB}
N 600 -30 700 -30 {lab=IN0}
N 400 30 360 30 {lab=W}
N 360 30 360 180 {lab=W}
N 260 180 360 180 {lab=W}
N 360 180 460 180 {lab=W}
N 260 200 300 200 {lab=X0}
N 300 200 300 320 {lab=X0}
N 300 320 160 320 {lab=X0}
N 160 320 160 440 {lab=X0}
N 460 200 420 200 {lab=X1}
N 420 200 420 320 {lab=X1}
N 420 320 960 320 {lab=X1}
N 960 320 960 440 {lab=X1}
N -480 230 -20 230 {lab=A}
N -20 230 -20 260 {lab=A}
N -240 260 -20 260 {lab=A}
N -20 260 0 260 {lab=A}
N 0 260 440 260 {lab=A}
N 60 180 0 180 {lab=A}
N 0 180 0 260 {lab=A}
N 460 220 440 220 {lab=A}
N 440 220 440 260 {lab=A}
N -240 280 280 280 {lab=AB}
N 280 280 720 280 {lab=AB}
N 260 220 280 220 {lab=AB}
N 280 220 280 280 {lab=AB}
N 660 180 720 180 {lab=AB}
N 720 180 720 280 {lab=AB}
N 60 440 160 440 {lab=X0}
N 160 440 260 440 {lab=X0}
N 860 440 960 440 {lab=X1}
N 960 440 1060 440 {lab=X1}
N -480 490 -220 490 {lab=B}
N -220 490 -220 520 {lab=B}
N -240 520 -220 520 {lab=B}
N -220 520 -200 520 {lab=B}
N -200 520 240 520 {lab=B}
N 240 520 600 520 {lab=B}
N 600 520 1040 520 {lab=B}
N -140 440 -200 440 {lab=B}
N -200 440 -200 520 {lab=B}
N 260 480 240 480 {lab=B}
N 240 480 240 520 {lab=B}
N 660 440 600 440 {lab=B}
N 600 440 600 520 {lab=B}
N 1060 480 1040 480 {lab=B}
N 1040 480 1040 520 {lab=B}
N -240 540 80 540 {lab=BB}
N 80 540 520 540 {lab=BB}
N 520 540 880 540 {lab=BB}
N 880 540 1320 540 {lab=BB}
N 60 480 80 480 {lab=BB}
N 80 480 80 540 {lab=BB}
N 460 440 520 440 {lab=BB}
N 520 440 520 540 {lab=BB}
N 860 480 880 480 {lab=BB}
N 880 480 880 540 {lab=BB}
N 1260 440 1320 440 {lab=BB}
N 1320 440 1320 540 {lab=BB}
N 60 460 100 460 {lab=D0}
N 100 460 100 1080 {lab=D0}
N 100 1080 1460 1080 {lab=D0}
N 1460 1080 1460 -10 {lab=D0}
N 1460 -10 600 -10 {lab=D0}
N 260 460 220 460 {lab=D1}
N 220 460 220 600 {lab=D1}
N 220 600 320 600 {lab=D1}
N 320 600 320 670 {lab=D1}
N 860 460 900 460 {lab=D2}
N 900 460 900 670 {lab=D2}
N 1060 460 1020 460 {lab=D3}
N 1020 460 1020 600 {lab=D3}
N 320 730 320 780 {lab=VSS}
N 320 700 420 700 {lab=VSS}
N 420 700 420 780 {lab=VSS}
N 900 730 900 780 {lab=VSS}
N 900 700 1000 700 {lab=VSS}
N 1000 700 1000 780 {lab=VSS}
N 180 700 280 700 {lab=IN1}
N 760 700 860 700 {lab=IN2}
N 320 780 420 780 {lab=VSS}
N 420 780 900 780 {lab=VSS}
N 900 780 1000 780 {lab=VSS}
N 1680 0 1680 -60 {lab=MON_N}
N 1720 -30 1720 -60 {lab=MON_N}
N 1720 30 1720 80 {lab=VSS}
N 1720 0 1820 0 {lab=VSS}
N 1820 0 1820 80 {lab=VSS}
N 1880 0 1880 -60 {lab=MON_N}
N 1920 -30 1920 -60 {lab=MON_N}
N 1920 30 1920 80 {lab=VSS}
N 1920 0 2020 0 {lab=VSS}
N 2020 0 2020 80 {lab=VSS}
N 1680 -60 1720 -60 {lab=MON_N}
N 1720 -60 1880 -60 {lab=MON_N}
N 1880 -60 1920 -60 {lab=MON_N}
N 1920 -60 2100 -60 {lab=MON_N}
N 1720 80 1820 80 {lab=VSS}
N 1820 80 1920 80 {lab=VSS}
N 1920 80 2020 80 {lab=VSS}
N 1720 230 1720 180 {lab=MON_P}
N 1680 260 1680 340 {lab=VSS}
N 1720 290 1720 340 {lab=VSS}
N 1720 260 1820 260 {lab=VIN}
N 1920 230 1920 180 {lab=MON_P}
N 1880 260 1880 340 {lab=VSS}
N 1920 290 1920 340 {lab=VSS}
N 1920 260 2020 260 {lab=VIN}
N 1720 180 1920 180 {lab=MON_P}
N 1920 180 2100 180 {lab=MON_P}
N 1680 340 1720 340 {lab=VSS}
N 1720 340 1880 340 {lab=VSS}
N 1880 340 1920 340 {lab=VSS}
N 1680 520 1680 460 {lab=MON_VT}
N 1720 490 1720 460 {lab=MON_VT}
N 1880 520 1880 460 {lab=MON_VT}
N 1920 490 1920 460 {lab=MON_VT}
N 2080 520 2080 460 {lab=MON_VT}
N 2120 490 2120 460 {lab=MON_VT}
N 1720 550 1720 600 {lab=VSS}
N 1720 520 1820 520 {lab=VSS}
N 1820 520 1820 600 {lab=VSS}
N 1920 550 1920 600 {lab=VSS}
N 1920 520 2020 520 {lab=VSS}
N 2020 520 2020 600 {lab=VSS}
N 1680 460 1720 460 {lab=MON_VT}
N 1720 460 1880 460 {lab=MON_VT}
N 1880 460 1920 460 {lab=MON_VT}
N 1920 460 2080 460 {lab=MON_VT}
N 2080 460 2120 460 {lab=MON_VT}
N 2120 460 2300 460 {lab=MON_VT}
N 1720 600 1820 600 {lab=VSS}
N 1820 600 1920 600 {lab=VSS}
N 1920 600 2020 600 {lab=VSS}
N 2120 520 2220 520 {lab=VSS}
N 2120 550 2120 640 {lab=MON_VS}
N 2120 640 2300 640 {lab=MON_VS}
N 1020 600 1020 650 {lab=D3}
N 1020 650 1120 650 {lab=D3}
N 1120 670 1060 670 {lab=IN3}
N 1060 670 1060 900 {lab=IN3}
N 1000 900 1060 900 {lab=IN3}
N 1060 900 1200 900 {lab=IN3}
N 1120 690 1080 690 {lab=D3N}
N 1080 690 1080 840 {lab=D3N}
N 1080 840 1240 840 {lab=D3N}
N 1240 840 1240 870 {lab=D3N}
N 1240 930 1240 980 {lab=VSS}
N 1240 900 1340 900 {lab=VSS}
N 1340 900 1340 980 {lab=VSS}
N 1240 980 1340 980 {lab=VSS}
N -480 620 -220 620 {lab=C}
N -220 620 -220 650 {lab=C}
N -240 650 -220 650 {lab=C}
N -220 650 -160 650 {lab=C}
N -160 650 -160 1020 {lab=C}
N -160 1020 1380 1020 {lab=C}
N 1380 1020 1380 800 {lab=C}
N 1380 800 1100 800 {lab=C}
N 1100 800 1100 710 {lab=C}
N 1100 710 1120 710 {lab=C}
N -240 670 -200 670 {lab=CB}
N -200 670 -200 1040 {lab=CB}
N -200 1040 1420 1040 {lab=CB}
N 1420 1040 1420 660 {lab=CB}
N 1420 660 1320 660 {lab=CB}
N 1720 790 1720 760 {lab=MON_PL}
N 1720 820 1800 820 {lab=MON_PL}
N 1800 820 1800 760 {lab=MON_PL}
N 1920 790 1920 760 {lab=MON_PL}
N 1920 820 2000 820 {lab=MON_PL}
N 2000 820 2000 760 {lab=MON_PL}
N 1720 760 1800 760 {lab=MON_PL}
N 1800 760 1920 760 {lab=MON_PL}
N 1920 760 2000 760 {lab=MON_PL}
N 2000 760 2100 760 {lab=MON_PL}
N 1680 820 1680 900 {lab=VSS}
N 1720 850 1720 900 {lab=VSS}
N 1880 820 1880 900 {lab=VSS}
N 1920 850 1920 900 {lab=VSS}
N 1680 900 1720 900 {lab=VSS}
N 1720 900 1880 900 {lab=VSS}
N 1880 900 1920 900 {lab=VSS}
