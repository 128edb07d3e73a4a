v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PROBE UNDER TEST} 60 -180 0 0 0.6 0.6 {}
C {probe.sym} 600 0 0 0 {name=xdut}
N 490 -70 60 -70 {lab=vin}
N 60 -70 60 170 {lab=vin}
C {devices/vsource.sym} 60 200 0 0 {name=vin value="\{vdd\}" savecurrent=false}
C {devices/gnd.sym} 60 230 0 0 {name=l_vin lab=0}
C {devices/lab_pin.sym} 60 170 0 0 {name=lvin sig_type=std_logic lab=vin}
N 490 -30 130 -30 {lab=a}
N 130 -30 130 170 {lab=a}
C {devices/vsource.sym} 130 200 0 0 {name=va value="0" savecurrent=false}
C {devices/gnd.sym} 130 230 0 0 {name=l_va lab=0}
C {devices/lab_pin.sym} 130 170 0 0 {name=lva sig_type=std_logic lab=a}
N 490 -10 200 -10 {lab=b}
N 200 -10 200 170 {lab=b}
C {devices/vsource.sym} 200 200 0 0 {name=vb value="0" savecurrent=false}
C {devices/gnd.sym} 200 230 0 0 {name=l_vb lab=0}
C {devices/lab_pin.sym} 200 170 0 0 {name=lvb sig_type=std_logic lab=b}
N 490 10 270 10 {lab=c}
N 270 10 270 170 {lab=c}
C {devices/vsource.sym} 270 200 0 0 {name=vc value="0" savecurrent=false}
C {devices/gnd.sym} 270 230 0 0 {name=l_vc lab=0}
C {devices/lab_pin.sym} 270 170 0 0 {name=lvc sig_type=std_logic lab=c}
N 490 30 340 30 {lab=p}
N 340 30 340 170 {lab=p}
C {devices/vsource.sym} 340 200 0 0 {name=vp value="0" savecurrent=false}
C {devices/gnd.sym} 340 230 0 0 {name=l_vp lab=0}
C {devices/lab_pin.sym} 340 170 0 0 {name=lvp sig_type=std_logic lab=p}
N 490 70 470 70 {lab=in0}
N 470 70 470 170 {lab=in0}
C {devices/vsource.sym} 470 200 0 0 {name=vn0 value="0.5" savecurrent=false}
C {devices/gnd.sym} 470 230 0 0 {name=l_vn0 lab=0}
C {devices/lab_pin.sym} 470 170 0 0 {name=lvn0 sig_type=std_logic lab=in0}
C {devices/gnd.sym} 460 -50 0 0 {name=l_vss lab=0}
N 490 -50 460 -50 {lab=0}
N 490 50 410 50 {lab=tp}
N 410 50 410 170 {lab=tp}
C {devices/capa.sym} 410 200 0 0 {name=cex m=1 value=100p footprint=1206 device="ceramic capacitor"}
C {devices/gnd.sym} 410 230 0 0 {name=l_cex lab=0}
C {devices/lab_pin.sym} 410 170 0 0 {name=ltp sig_type=std_logic lab=tp}
N 710 -70 1250 -70 {lab=in1}
N 1250 -70 1250 170 {lab=in1}
C {devices/vsource.sym} 1250 200 0 0 {name=vn1 value="0.8667" savecurrent=false}
C {devices/gnd.sym} 1250 230 0 0 {name=l_vn1 lab=0}
C {devices/lab_pin.sym} 1250 170 0 1 {name=lvn1 sig_type=std_logic lab=in1}
N 710 -50 1180 -50 {lab=in2}
N 1180 -50 1180 170 {lab=in2}
C {devices/vsource.sym} 1180 200 0 0 {name=vn2 value="1.2333" savecurrent=false}
C {devices/gnd.sym} 1180 230 0 0 {name=l_vn2 lab=0}
C {devices/lab_pin.sym} 1180 170 0 1 {name=lvn2 sig_type=std_logic lab=in2}
N 710 -30 1110 -30 {lab=in3}
N 1110 -30 1110 170 {lab=in3}
C {devices/vsource.sym} 1110 200 0 0 {name=vn3 value="1.6" savecurrent=false}
C {devices/gnd.sym} 1110 230 0 0 {name=l_vn3 lab=0}
C {devices/lab_pin.sym} 1110 170 0 1 {name=lvn3 sig_type=std_logic lab=in3}
N 710 -10 1040 -10 {lab=mon_n}
N 1040 -10 1040 170 {lab=mon_n}
C {devices/vsource.sym} 1040 200 0 0 {name=vmn value="pwl(0 0 1 0)" savecurrent=false}
C {devices/gnd.sym} 1040 230 0 0 {name=l_vmn lab=0}
C {devices/lab_pin.sym} 1040 170 0 1 {name=lvmn sig_type=std_logic lab=mon_n}
N 710 10 970 10 {lab=mon_p}
N 970 10 970 170 {lab=mon_p}
C {devices/vsource.sym} 970 200 0 0 {name=vmp value="pwl(0 0 1 0)" savecurrent=false}
C {devices/gnd.sym} 970 230 0 0 {name=l_vmp lab=0}
C {devices/lab_pin.sym} 970 170 0 1 {name=lvmp sig_type=std_logic lab=mon_p}
N 710 30 900 30 {lab=mon_vt}
N 900 30 900 170 {lab=mon_vt}
C {devices/vsource.sym} 900 200 0 0 {name=vmv value="pwl(0 0 1 0)" savecurrent=false}
C {devices/gnd.sym} 900 230 0 0 {name=l_vmv lab=0}
C {devices/lab_pin.sym} 900 170 0 1 {name=lvmv sig_type=std_logic lab=mon_vt}
N 710 50 830 50 {lab=mon_vs}
N 830 50 830 170 {lab=mon_vs}
C {devices/vsource.sym} 830 200 0 0 {name=vms value="pwl(0 0 1 0)" savecurrent=false}
C {devices/gnd.sym} 830 230 0 0 {name=l_vms lab=0}
C {devices/lab_pin.sym} 830 170 0 1 {name=lvms sig_type=std_logic lab=mon_vs}
N 710 70 760 70 {lab=mon_pl}
N 760 70 760 170 {lab=mon_pl}
C {devices/vsource.sym} 760 200 0 0 {name=vmpl value="pwl(0 0 1 0)" savecurrent=false}
C {devices/gnd.sym} 760 230 0 0 {name=l_vmpl lab=0}
C {devices/lab_pin.sym} 760 170 0 1 {name=lvmpl sig_type=std_logic lab=mon_pl}
C {devices/vsource.sym} 1400 200 0 0 {name=vlow value="\{low_range\}" savecurrent=false}
C {devices/gnd.sym} 1400 230 0 0 {name=l_vlow lab=0}
N 1400 170 1400 140 {lab=lowr}
C {devices/lab_pin.sym} 1400 140 0 0 {name=llowr sig_type=std_logic lab=lowr}
T {TEST-PIN CAPACITANCE} 60 340 0 0 0.6 0.6 {}
T {A second copy with P high and TP held 15 mV below VIN by an AC source.} 60 390 0 0 0.35 0.35 {}
C {probe.sym} 600 520 0 0 {name=xpin}
N 490 450 450 450 {lab=vin}
C {devices/lab_pin.sym} 450 450 0 0 {name=lp450 sig_type=std_logic lab=vin}
N 490 550 450 550 {lab=vin}
C {devices/lab_pin.sym} 450 550 0 0 {name=lp550 sig_type=std_logic lab=vin}
N 490 590 450 590 {lab=in0}
C {devices/lab_pin.sym} 450 590 0 0 {name=lp590 sig_type=std_logic lab=in0}
N 490 470 470 470 {lab=0}
N 490 490 470 490 {lab=0}
N 490 510 470 510 {lab=0}
N 490 530 470 530 {lab=0}
N 470 470 470 530 {lab=0}
C {devices/gnd.sym} 470 530 0 0 {name=l_pin_gnd lab=0}
N 490 570 400 570 {lab=tpin}
N 400 570 400 600 {lab=tpin}
C {devices/vsource.sym} 400 630 0 0 {name=vtpin value="dc \{vdd - 0.015\} ac 1" savecurrent=false}
C {devices/gnd.sym} 400 660 0 0 {name=l_vtpin lab=0}
C {devices/lab_pin.sym} 400 570 0 0 {name=ltpin sig_type=std_logic lab=tpin}
N 710 450 750 450 {lab=in0}
N 710 470 750 470 {lab=in0}
N 710 490 750 490 {lab=in0}
N 750 450 750 490 {lab=in0}
C {devices/lab_pin.sym} 750 450 0 1 {name=lpin0 sig_type=std_logic lab=in0}
N 710 510 790 510 {lab=0}
N 710 530 790 530 {lab=0}
N 710 550 790 550 {lab=0}
N 710 570 790 570 {lab=0}
N 710 590 790 590 {lab=0}
N 790 510 790 590 {lab=0}
C {devices/gnd.sym} 790 590 0 0 {name=l_pin_mon lab=0}
C {devices/code_shown.sym} 60 -260 0 0 {name=title only_toplevel=true place=header value="* probe reconstruction over its four inputs"}
C {devices/code_shown.sym} 60 760 0 0 {name=cards only_toplevel=true value=".param low_range=0"}
C {devices/code_shown.sym} 1500 -200 0 0 {name=control only_toplevel=true value=".control
set noaskquit
let drop = 0.03
let precharge = 2u
let count_limit = 25u
let low_range = @vlow[dc]

* TEST-PIN CAPACITANCE
ac lin 1 1meg 1meg
let tp_own = -imag(i(vtpin)) / (2 * pi * 1e6)
echo \\"$&tp_own\\" > tp_own.txt

* DECAYS
* Each decay is held until the test pin has fallen by drop or for count_limit
* (5,000 samples at 5 ns, 1,250 at 20 ns), then P falls, the selects and
* levels change and TP is precharged for a fixed time. The pass gate is read through M1 with C
* low, and also through M1p with C high when the M1 decay took over 20 us.
stop when time > 1u
if low_range > 0.5
  tran 1n 10m 0 20n
else
  tran 1n 10m 0 5n
end
let vdd = v(vin)[length(time) - 1]
echo \\"$&vdd\\" > vin.txt
let level = vector(8)
if low_range > 0.5
  let passes = 1
  let inputs = 8
  compose level values 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
else
  let passes = 4
  let inputs = 4
  compose level values 0.5 0.8667 1.2333 1.6 0 0 0 0
end
echo \\"reading input level branch start stop\\" > decays.txt
let pass = 0
while pass < passes
  let decay = 0
  while decay < inputs
    if low_range > 0.5
      let input = 3
      let reading = decay
      let forced = level[decay]
      alter vn0 dc = 0.8
      alter vn1 dc = 1.0
      alter vn2 dc = 1.2
      alter vn3 dc = $&forced
    else
      let input = decay
      let reading = pass
      let forced = level[(input + pass) % 4]
      let l0 = level[pass % 4]
      let l1 = level[(1 + pass) % 4]
      let l2 = level[(2 + pass) % 4]
      let l3 = level[(3 + pass) % 4]
      alter vn0 dc = $&l0
      alter vn1 dc = $&l1
      alter vn2 dc = $&l2
      alter vn3 dc = $&l3
    end
    let a_high = floor(input / 2)
    let b_high = input - 2 * a_high
    let va_value = a_high * vdd
    let vb_value = b_high * vdd
    alter va dc = $&va_value
    alter vb dc = $&vb_value
    let branch = 0
    let branches = 1
    while branch < branches
      let vc_value = branch * vdd
      alter vc dc = $&vc_value
      delete all
      let until = time[length(time) - 1] + precharge
      stop when time > $&until
      resume
      let start = time[length(time) - 1]
      let threshold = v(tp)[length(time) - 1] - drop
      let limit = start + count_limit
      alter vp dc = $&vdd
      delete all
      stop when v(tp) < $&threshold
      stop when time > $&limit
      resume
      let finish = time[length(time) - 1]
      echo \\"$&reading $&input $&forced $&branch $&start $&finish\\" >> decays.txt
      alter vp dc = 0
      if input = 3 & branch = 0 & finish - start > 20u
        let branches = 2
      end
      let branch = branch + 1
    end
    alter vc dc = 0
    let decay = decay + 1
  end
  let pass = pass + 1
end
wrdata tp.txt v(tp) v(in0) v(in1) v(in2) v(in3) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3n)

* MONITOR SWEEPS
* A DC sweep of this deck needs gmin stepping at nearly every point, so the
* monitor pins are ramped from 0 to VIN over 2 ms in a second transient
* instead. A 100 fF pin then draws 0.08 nA. MON_VS is ramped last, with MON_VT
* held at VIN.
delete all
set supply = $&vdd
alter @vmn[pwl] = [ 0 0 2m $supply ]
alter @vmp[pwl] = [ 0 0 2m $supply ]
alter @vmv[pwl] = [ 0 0 2m $supply ]
alter @vmpl[pwl] = [ 0 0 2m $supply ]
tran 1u 2m 0 4u
let sweep = v(mon_n)
setscale sweep
wrdata mon_n.txt -i(vmn)
let sweep = v(mon_p)
setscale sweep
wrdata mon_p.txt -i(vmp)
let sweep = v(mon_vt)
setscale sweep
wrdata mon_vt.txt -i(vmv)
let sweep = v(mon_pl)
setscale sweep
wrdata mon_pl.txt -i(vmpl)
alter @vmn[pwl] = [ 0 0 1 0 ]
alter @vmp[pwl] = [ 0 0 1 0 ]
alter @vmv[pwl] = [ 0 $supply 1 $supply ]
alter @vmpl[pwl] = [ 0 0 1 0 ]
alter @vms[pwl] = [ 0 0 2m $supply ]
tran 1u 2m 0 4u
let sweep = v(mon_vs)
setscale sweep
wrdata mon_vs.txt i(vms)
.endc"}
