v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 160 -40 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} 160 -20 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 160 0 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 160 20 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} 160 40 0 1 {name=p5 lab=VOUT}
C {devices/iopin.sym} 600 -100 0 0 {name=p6 lab=SENSE}
C {devices/ipin.sym} 1100 30 0 1 {name=p7 lab=A}
C {devices/ipin.sym} 1100 50 0 1 {name=p8 lab=B}
C {devices/ipin.sym} 1100 70 0 1 {name=p9 lab=C}
C {devices/ipin.sym} 1100 90 0 1 {name=p10 lab=P}
C {devices/iopin.sym} 1100 110 0 0 {name=p11 lab=TP}
C {devices/iopin.sym} 720 50 0 1 {name=p12 lab=MON_N}
C {devices/iopin.sym} 720 70 0 1 {name=p13 lab=MON_P}
C {devices/iopin.sym} 720 90 0 1 {name=p14 lab=MON_VT}
C {devices/iopin.sym} 720 110 0 1 {name=p15 lab=MON_VS}
C {devices/iopin.sym} 720 130 0 1 {name=p16 lab=MON_PL}
T {LDO CORE} 300 -160 0 0 0.6 0.6 {}
T {PROBE} 800 -160 0 0 0.6 0.6 {}
T {IN0 to IN3 are VOUT, the divider tap, the error amplifier output and the pass gate (A, B = 00, 01, 10, 11).} 300 260 0 0 0.3 0.3 {}
C {ldo_core.sym} 400 0 0 0 {name=XCORE}
C {probe.sym} 900 60 0 1 {name=XPROBE}
N 160 -40 300 -40 {}
N 160 -20 300 -20 {}
N 160 0 300 0 {}
N 160 20 300 20 {}
N 160 40 300 40 {}
N 500 -30 540 -30 {}
N 540 -30 540 -100 {}
N 540 -100 600 -100 {}
N 500 -10 790 -10 {}
C {devices/lab_wire.sym} 640 -10 0 0 {name=l1 lab=FB}
N 500 10 790 10 {}
C {devices/lab_wire.sym} 640 10 0 0 {name=l2 lab=EA}
N 500 30 790 30 {}
C {devices/lab_wire.sym} 640 30 0 0 {name=l3 lab=GATE}
N 1010 130 1060 130 {}
N 1060 130 1060 220 {}
N 1060 220 200 220 {}
N 200 220 200 40 {}
N 1010 30 1100 30 {}
N 1010 50 1100 50 {}
N 1010 70 1100 70 {}
N 1010 90 1100 90 {}
N 1010 110 1100 110 {}
N 720 50 790 50 {}
N 720 70 790 70 {}
N 720 90 790 90 {}
N 720 110 790 110 {}
N 720 130 790 130 {}
C {devices/lab_pin.sym} 1010 -10 0 1 {name=l4 lab=VIN}
C {devices/lab_pin.sym} 1010 10 0 1 {name=l5 lab=VSS}
