v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PROBE UNDER TEST} 80 -160 0 0 0.6 0.6 {}
C {probe.sym} 600 0 0 0 {name=xdut}
N 500 -60 80 -60 {lab=vin}
N 80 -60 80 170 {lab=vin}
C {devices/vsource.sym} 80 200 0 0 {name=vin value="\{vdd\}" savecurrent=false}
C {devices/gnd.sym} 80 230 0 0 {name=l_vin lab=0}
C {devices/lab_pin.sym} 80 170 0 0 {name=lvin sig_type=std_logic lab=vin}
N 500 -20 160 -20 {lab=a}
N 160 -20 160 170 {lab=a}
C {devices/vsource.sym} 160 200 0 0 {name=va value="0" savecurrent=false}
C {devices/gnd.sym} 160 230 0 0 {name=l_va lab=0}
C {devices/lab_pin.sym} 160 170 0 0 {name=lva sig_type=std_logic lab=a}
N 500 0 240 0 {lab=b}
N 240 0 240 170 {lab=b}
C {devices/vsource.sym} 240 200 0 0 {name=vb value="0" savecurrent=false}
C {devices/gnd.sym} 240 230 0 0 {name=l_vb lab=0}
C {devices/lab_pin.sym} 240 170 0 0 {name=lvb sig_type=std_logic lab=b}
N 500 20 320 20 {lab=p}
N 320 20 320 170 {lab=p}
C {devices/vsource.sym} 320 200 0 0 {name=vp value="0" savecurrent=false}
C {devices/gnd.sym} 320 230 0 0 {name=l_vp lab=0}
C {devices/lab_pin.sym} 320 170 0 0 {name=lvp sig_type=std_logic lab=p}
N 500 60 480 60 {lab=in0}
N 480 60 480 170 {lab=in0}
C {devices/vsource.sym} 480 200 0 0 {name=vn0 value="0.5" savecurrent=false}
C {devices/gnd.sym} 480 230 0 0 {name=l_vn0 lab=0}
C {devices/lab_pin.sym} 480 170 0 0 {name=lvn0 sig_type=std_logic lab=in0}
C {devices/gnd.sym} 470 -40 0 0 {name=l_vss lab=0}
N 500 -40 470 -40 {lab=0}
N 500 40 400 40 {lab=tp}
N 400 40 400 170 {lab=tp}
C {devices/capa.sym} 400 200 0 0 {name=cex m=1 value=100p footprint=1206 device="ceramic capacitor"}
C {devices/gnd.sym} 400 230 0 0 {name=l_cex lab=0}
C {devices/lab_pin.sym} 400 170 0 0 {name=ltp sig_type=std_logic lab=tp}
N 700 -60 1220 -60 {lab=in1}
N 1220 -60 1220 170 {lab=in1}
C {devices/vsource.sym} 1220 200 0 0 {name=vn1 value="0.8667" savecurrent=false}
C {devices/gnd.sym} 1220 230 0 0 {name=l_vn1 lab=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lvn1 sig_type=std_logic lab=in1}
N 700 -40 1140 -40 {lab=in2}
N 1140 -40 1140 170 {lab=in2}
C {devices/vsource.sym} 1140 200 0 0 {name=vn2 value="1.2333" savecurrent=false}
C {devices/gnd.sym} 1140 230 0 0 {name=l_vn2 lab=0}
C {devices/lab_pin.sym} 1140 170 0 1 {name=lvn2 sig_type=std_logic lab=in2}
N 700 -20 1060 -20 {lab=in3}
N 1060 -20 1060 170 {lab=in3}
C {devices/vsource.sym} 1060 200 0 0 {name=vn3 value="1.6" savecurrent=false}
C {devices/gnd.sym} 1060 230 0 0 {name=l_vn3 lab=0}
C {devices/lab_pin.sym} 1060 170 0 1 {name=lvn3 sig_type=std_logic lab=in3}
N 700 0 980 0 {lab=mon_n}
N 980 0 980 170 {lab=mon_n}
C {devices/vsource.sym} 980 200 0 0 {name=vmn value="0" savecurrent=false}
C {devices/gnd.sym} 980 230 0 0 {name=l_vmn lab=0}
C {devices/lab_pin.sym} 980 170 0 1 {name=lvmn sig_type=std_logic lab=mon_n}
N 700 20 900 20 {lab=mon_p}
N 900 20 900 170 {lab=mon_p}
C {devices/vsource.sym} 900 200 0 0 {name=vmp value="0" savecurrent=false}
C {devices/gnd.sym} 900 230 0 0 {name=l_vmp lab=0}
C {devices/lab_pin.sym} 900 170 0 1 {name=lvmp sig_type=std_logic lab=mon_p}
N 700 40 820 40 {lab=mon_vt}
N 820 40 820 170 {lab=mon_vt}
C {devices/vsource.sym} 820 200 0 0 {name=vmv value="0" savecurrent=false}
C {devices/gnd.sym} 820 230 0 0 {name=l_vmv lab=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=lvmv sig_type=std_logic lab=mon_vt}
N 700 60 740 60 {lab=mon_vs}
N 740 60 740 170 {lab=mon_vs}
C {devices/vsource.sym} 740 200 0 0 {name=vms value="0" savecurrent=false}
C {devices/gnd.sym} 740 230 0 0 {name=l_vms lab=0}
C {devices/lab_pin.sym} 740 170 0 1 {name=lvms sig_type=std_logic lab=mon_vs}
T {TEST-PIN CAPACITANCE} 80 340 0 0 0.6 0.6 {}
T {A second copy with P high and TP held 15 mV below VIN by an AC source.} 80 390 0 0 0.35 0.35 {}
C {probe.sym} 600 500 0 0 {name=xpin}
N 500 440 460 440 {lab=vin}
C {devices/lab_pin.sym} 460 440 0 0 {name=lp440 sig_type=std_logic lab=vin}
N 500 520 460 520 {lab=vin}
C {devices/lab_pin.sym} 460 520 0 0 {name=lp520 sig_type=std_logic lab=vin}
N 500 560 460 560 {lab=in0}
C {devices/lab_pin.sym} 460 560 0 0 {name=lp560 sig_type=std_logic lab=in0}
N 500 460 480 460 {lab=0}
N 500 480 480 480 {lab=0}
N 500 500 480 500 {lab=0}
N 480 460 480 500 {lab=0}
C {devices/gnd.sym} 480 500 0 0 {name=l_pin_gnd lab=0}
N 500 540 400 540 {lab=tpin}
N 400 540 400 570 {lab=tpin}
C {devices/vsource.sym} 400 600 0 0 {name=vtpin value="dc \{vdd - 0.015\} ac 1" savecurrent=false}
C {devices/gnd.sym} 400 630 0 0 {name=l_vtpin lab=0}
C {devices/lab_pin.sym} 400 540 0 0 {name=ltpin sig_type=std_logic lab=tpin}
N 700 440 740 440 {lab=in0}
N 700 460 740 460 {lab=in0}
N 700 480 740 480 {lab=in0}
N 740 440 740 480 {lab=in0}
C {devices/lab_pin.sym} 740 440 0 1 {name=lpin0 sig_type=std_logic lab=in0}
N 700 500 780 500 {lab=0}
N 700 520 780 520 {lab=0}
N 700 540 780 540 {lab=0}
N 700 560 780 560 {lab=0}
N 780 500 780 560 {lab=0}
C {devices/gnd.sym} 780 560 0 0 {name=l_pin_mon lab=0}
C {devices/code_shown.sym} 80 -240 0 0 {name=title only_toplevel=true place=header value="* probe reconstruction over its four inputs"}
C {devices/code_shown.sym} 1400 -200 0 0 {name=control only_toplevel=true value=".control
set noaskquit
let drop = 0.03
let precharge = 2u

* TEST-PIN CAPACITANCE
ac lin 1 1meg 1meg
let tp_own = -imag(i(vtpin)) / (2 * pi * 1e6)
echo \\"$&tp_own\\" > tp_own.txt

* DECAYS
* Each decay is held until the test pin has fallen by drop, then P falls,
* the selects and levels change and TP is precharged for a fixed time.
stop when time > 1u
tran 1n 2m 0 5n
let vdd = v(vin)[length(time) - 1]
echo \\"$&vdd\\" > vin.txt
let level = vector(4)
let level[0] = 0.5
let level[1] = 0.8667
let level[2] = 1.2333
let level[3] = 1.6
echo \\"pass input level start stop\\" > decays.txt
let pass = 0
while pass < 4
  let input = 0
  while input < 4
    let a_high = floor(input / 2)
    let b_high = input - 2 * a_high
    let va_value = a_high * vdd
    let vb_value = b_high * vdd
    let l0 = level[pass % 4]
    let l1 = level[(1 + pass) % 4]
    let l2 = level[(2 + pass) % 4]
    let l3 = level[(3 + pass) % 4]
    alter va dc = $&va_value
    alter vb dc = $&vb_value
    alter vn0 dc = $&l0
    alter vn1 dc = $&l1
    alter vn2 dc = $&l2
    alter vn3 dc = $&l3
    delete all
    let until = time[length(time) - 1] + precharge
    stop when time > $&until
    resume
    let start = time[length(time) - 1]
    let threshold = v(tp)[length(time) - 1] - drop
    alter vp dc = $&vdd
    delete all
    stop when v(tp) < $&threshold
    resume
    let finish = time[length(time) - 1]
    let forced = level[(input + pass) % 4]
    echo \\"$&pass $&input $&forced $&start $&finish\\" >> decays.txt
    alter vp dc = 0
    let input = input + 1
  end
  let pass = pass + 1
end
wrdata tp.txt v(tp) v(in0) v(in1) v(in2) v(in3) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3)

* MONITOR SWEEPS
set supply = $&vdd
dc vmn 0 $supply 0.005
wrdata mon_n.txt -i(vmn)
dc vmp 0 $supply 0.005
wrdata mon_p.txt -i(vmp)
dc vmv 0 $supply 0.005
wrdata mon_vt.txt -i(vmv)
alter vmv dc = $supply
dc vms 0 $supply 0.005
wrdata mon_vs.txt i(vms)
.endc"}
