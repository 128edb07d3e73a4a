v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {LDO UNDER TEST} 60 -180 0 0 0.6 0.6 {}
C {ldo.sym} 600 0 0 0 {name=xdut}
N 490 -70 60 -70 {lab=vin}
N 60 -70 60 170 {lab=vin}
C {devices/vsource.sym} 60 200 0 0 {name=vin value="\{vdd\}" savecurrent=false}
C {devices/gnd.sym} 60 230 0 0 {name=l_vin lab=0}
C {devices/lab_pin.sym} 60 170 0 0 {name=lvin sig_type=std_logic lab=vin}
N 490 -30 120 -30 {lab=vref}
N 120 -30 120 170 {lab=vref}
C {devices/vsource.sym} 120 200 0 0 {name=vref value="0.6" savecurrent=false}
C {devices/gnd.sym} 120 230 0 0 {name=l_vref lab=0}
C {devices/lab_pin.sym} 120 170 0 0 {name=lvref sig_type=std_logic lab=vref}
N 490 -10 180 -10 {lab=en}
N 180 -10 180 170 {lab=en}
C {devices/vsource.sym} 180 200 0 0 {name=ven value="\{vdd\}" savecurrent=false}
C {devices/gnd.sym} 180 230 0 0 {name=l_ven lab=0}
C {devices/lab_pin.sym} 180 170 0 0 {name=lven sig_type=std_logic lab=en}
N 490 50 420 50 {lab=a}
N 420 50 420 170 {lab=a}
C {devices/vsource.sym} 420 200 0 0 {name=va value="0" savecurrent=false}
C {devices/gnd.sym} 420 230 0 0 {name=l_va lab=0}
C {devices/lab_pin.sym} 420 170 0 0 {name=lva sig_type=std_logic lab=a}
N 490 70 460 70 {lab=b}
N 460 70 460 170 {lab=b}
C {devices/vsource.sym} 460 200 0 0 {name=vb value="0" savecurrent=false}
C {devices/gnd.sym} 460 230 0 0 {name=l_vb lab=0}
C {devices/lab_pin.sym} 460 170 0 0 {name=lvb sig_type=std_logic lab=b}
C {devices/gnd.sym} 470 -50 0 0 {name=l_vss lab=0}
N 490 -50 470 -50 {lab=0}
N 490 10 240 10 {lab=vout}
N 240 10 240 170 {lab=vout}
N 490 30 470 30 {lab=vout}
N 470 30 470 10 {lab=vout}
C {devices/capa.sym} 240 200 0 0 {name=cload m=1 value=100p}
C {devices/gnd.sym} 240 230 0 0 {name=l_cload lab=0}
C {devices/lab_pin.sym} 240 170 0 0 {name=lcload sig_type=std_logic lab=vout}
C {devices/bsource.sym} 300 200 0 0 {name=bload VAR=i FUNC=\{iload\}*tanh(max(v(vout),0)/50m) m=1}
C {devices/lab_pin.sym} 300 170 0 0 {name=lbload sig_type=std_logic lab=vout}
C {devices/gnd.sym} 300 230 0 0 {name=l_bload lab=0}
C {devices/bsource.sym} 360 200 2 1 {name=bclamp VAR=i FUNC=1m*max(-v(vout),0) m=1}
C {devices/lab_pin.sym} 360 170 0 0 {name=lbclamp sig_type=std_logic lab=vout}
C {devices/gnd.sym} 360 230 0 0 {name=l_bclamp lab=0}
N 710 -70 1250 -70 {lab=c}
N 1250 -70 1250 170 {lab=c}
C {devices/vsource.sym} 1250 200 0 0 {name=vc value="0" savecurrent=false}
C {devices/gnd.sym} 1250 230 0 0 {name=l_vc lab=0}
C {devices/lab_pin.sym} 1250 170 0 1 {name=lvc sig_type=std_logic lab=c}
N 710 -50 1190 -50 {lab=p}
N 1190 -50 1190 170 {lab=p}
C {devices/vsource.sym} 1190 200 0 0 {name=vp value="0" savecurrent=false}
C {devices/gnd.sym} 1190 230 0 0 {name=l_vp lab=0}
C {devices/lab_pin.sym} 1190 170 0 1 {name=lvp sig_type=std_logic lab=p}
N 710 -10 1070 -10 {lab=mon_n}
N 1070 -10 1070 170 {lab=mon_n}
C {devices/vsource.sym} 1070 200 0 0 {name=vmn value="pwl(0 0 1 0)" savecurrent=false}
C {devices/gnd.sym} 1070 230 0 0 {name=l_vmn lab=0}
C {devices/lab_pin.sym} 1070 170 0 1 {name=lvmn sig_type=std_logic lab=mon_n}
N 710 10 1010 10 {lab=mon_p}
N 1010 10 1010 170 {lab=mon_p}
C {devices/vsource.sym} 1010 200 0 0 {name=vmp value="pwl(0 0 1 0)" savecurrent=false}
C {devices/gnd.sym} 1010 230 0 0 {name=l_vmp lab=0}
C {devices/lab_pin.sym} 1010 170 0 1 {name=lvmp sig_type=std_logic lab=mon_p}
N 710 30 950 30 {lab=mon_vt}
N 950 30 950 170 {lab=mon_vt}
C {devices/vsource.sym} 950 200 0 0 {name=vmv value="pwl(0 0 1 0)" savecurrent=false}
C {devices/gnd.sym} 950 230 0 0 {name=l_vmv lab=0}
C {devices/lab_pin.sym} 950 170 0 1 {name=lvmv sig_type=std_logic lab=mon_vt}
N 710 50 890 50 {lab=mon_vs}
N 890 50 890 170 {lab=mon_vs}
C {devices/vsource.sym} 890 200 0 0 {name=vms value="pwl(0 0 1 0)" savecurrent=false}
C {devices/gnd.sym} 890 230 0 0 {name=l_vms lab=0}
C {devices/lab_pin.sym} 890 170 0 1 {name=lvms sig_type=std_logic lab=mon_vs}
N 710 70 830 70 {lab=mon_pl}
N 830 70 830 170 {lab=mon_pl}
C {devices/vsource.sym} 830 200 0 0 {name=vmpl value="pwl(0 0 1 0)" savecurrent=false}
C {devices/gnd.sym} 830 230 0 0 {name=l_vmpl lab=0}
C {devices/lab_pin.sym} 830 170 0 1 {name=lvmpl sig_type=std_logic lab=mon_pl}
N 710 -30 1130 -30 {lab=tp}
N 1130 -30 1130 170 {lab=tp}
C {devices/capa.sym} 1130 200 0 0 {name=cex m=1 value=100p footprint=1206 device="ceramic capacitor"}
C {devices/gnd.sym} 1130 230 0 0 {name=l_cex lab=0}
C {devices/lab_pin.sym} 1130 170 0 1 {name=ltp sig_type=std_logic lab=tp}
T {The monitor sources are PWL so that the control block can ramp them after the decays.} 60 300 0 0 0.35 0.35 {}
T {TEST-PIN CAPACITANCE} 60 380 0 0 0.6 0.6 {}
T {A lone probe with P high and TP held 15 mV below VIN by an AC source.} 60 430 0 0 0.35 0.35 {}
C {probe.sym} 600 560 0 0 {name=xpin}
N 490 490 450 490 {lab=vin}
C {devices/lab_pin.sym} 450 490 0 0 {name=lp490 sig_type=std_logic lab=vin}
N 490 590 450 590 {lab=vin}
C {devices/lab_pin.sym} 450 590 0 0 {name=lp590 sig_type=std_logic lab=vin}
N 490 630 450 630 {lab=vref}
C {devices/lab_pin.sym} 450 630 0 0 {name=lp630 sig_type=std_logic lab=vref}
N 490 510 470 510 {lab=0}
N 490 530 470 530 {lab=0}
N 490 550 470 550 {lab=0}
N 490 570 470 570 {lab=0}
N 470 510 470 570 {lab=0}
C {devices/gnd.sym} 470 570 0 0 {name=l_pin_gnd lab=0}
N 490 610 400 610 {lab=tpin}
N 400 610 400 640 {lab=tpin}
C {devices/vsource.sym} 400 670 0 0 {name=vtpin value="dc \{vdd - 0.015\} ac 1" savecurrent=false}
C {devices/gnd.sym} 400 700 0 0 {name=l_vtpin lab=0}
C {devices/lab_pin.sym} 400 610 0 0 {name=ltpin sig_type=std_logic lab=tpin}
N 710 490 750 490 {lab=vref}
N 710 510 750 510 {lab=vref}
N 710 530 750 530 {lab=vref}
N 750 490 750 530 {lab=vref}
C {devices/lab_pin.sym} 750 490 0 1 {name=lpinref sig_type=std_logic lab=vref}
N 710 550 790 550 {lab=0}
N 710 570 790 570 {lab=0}
N 710 590 790 590 {lab=0}
N 710 610 790 610 {lab=0}
N 710 630 790 630 {lab=0}
N 790 550 790 630 {lab=0}
C {devices/gnd.sym} 790 630 0 0 {name=l_pin_mon lab=0}
C {devices/code_shown.sym} 60 -260 0 0 {name=title only_toplevel=true place=header value="* probe reconstruction on the four nodes of the running LDO"}
C {devices/code_shown.sym} 60 800 0 0 {name=cards only_toplevel=true value=".param iload=0
.nodeset v(vout)=1.2 v(xdut.fb)=0.6
* The probe's P-low state, where DP is held only by leakage
.nodeset v(xdut.xprobe.w)=0 v(xdut.xprobe.x0)=0 v(xdut.xprobe.x1)=0 v(xdut.xprobe.d0)=0 v(xdut.xprobe.d1)=0 v(xdut.xprobe.d2)=0 v(xdut.xprobe.d3)=0 v(xdut.xprobe.d3n)=0 v(xdut.xprobe.xlb.dp)=0.1"}
C {devices/code_shown.sym} 1500 -200 0 0 {name=control only_toplevel=true value=".control
set noaskquit
let drop = 0.03
let precharge = 2u
let count_limit = 25u
let blank = 1u

* OPERATING POINT
op
if v(vout) < -0.1 | v(vout) > v(vin) + 0.1 | v(xdut.fb) < -0.1 | v(xdut.fb) > v(vin) + 0.1 | v(xdut.gate) < -0.1 | v(xdut.gate) > v(vin) + 0.1
  option gminsteps=0
  op
end

* TEST-PIN CAPACITANCE
ac lin 1 1meg 1meg
let tp_own = -imag(i(vtpin)) / (2 * pi * 1e6)
echo \\"$&tp_own\\" > tp_own.txt

* DECAYS
* The four nodes are read in turn. P rising kicks the probed node through M1's
* gate capacitance (the pass gate at no load by up to 0.45 V, settled in
* 0.6 us), so each decay is first held for blank, then until the test pin has
* fallen by drop from there or for count_limit from P's rise (5,000 samples at
* 5 ns). Then P falls, A and B change and TP is precharged for a fixed time.
* The pass gate is read again through M1p with C high when its M1 decay took
* over 20 us.
stop when time > 2u
tran 1n 10m 0 5n
let vdd = v(vin)[length(time) - 1]
echo \\"$&vdd\\" > vin.txt
echo \\"reading input level branch start stop\\" > decays.txt
let input = 0
while input < 4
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
    let last = length(time) - 1
    let node = vector(4)
    compose node values v(vout)[last] v(xdut.fb)[last] v(xdut.ea)[last] v(xdut.gate)[last]
    let level = node[input]
    let start = time[last]
    let settled = start + blank
    let limit = start + count_limit
    alter vp dc = $&vdd
    delete all
    stop when time > $&settled
    resume
    let threshold = v(tp)[length(time) - 1] - drop
    delete all
    stop when v(tp) < $&threshold
    stop when time > $&limit
    resume
    let finish = time[length(time) - 1]
    echo \\"0 $&input $&level $&branch $&start $&finish\\" >> decays.txt
    alter vp dc = 0
    if input = 3 & branch = 0 & finish - start > 20u
      let branches = 2
    end
    let branch = branch + 1
  end
  alter vc dc = 0
  let input = input + 1
end
wrdata tp.txt v(tp) v(vout) v(xdut.fb) v(xdut.ea) v(xdut.gate) v(xdut.xprobe.d0) v(xdut.xprobe.d1) v(xdut.xprobe.d2) v(xdut.xprobe.d3n)

* MONITOR SWEEPS
* A DC sweep of this deck needs gmin stepping at nearly every point, about
* 0.4 s a point with the LDO in it, so the monitor pins are ramped from 0 to
* VIN over 2 ms in a second transient instead. A 100 fF pin then draws
* 0.08 nA. MON_VS is ramped last, with MON_VT held at VIN.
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
