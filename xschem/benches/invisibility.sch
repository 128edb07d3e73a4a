v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 60 -300 0 0 {name=title only_toplevel=true place=header value="* ldo with P low against ldo_core alone, each loaded and probed alike"}
T {LDO WITH PROBE} 60 -200 0 0 0.6 0.6 {}
C {ldo.sym} 1100 0 0 0 {name=xdut}
N 990 -70 60 -70 {lab=vin}
N 60 -70 60 170 {lab=vin}
C {devices/vsource.sym} 60 200 0 0 {name=vin value="\{vdd\}" savecurrent=false}
C {devices/gnd.sym} 60 230 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 60 170 0 0 {name=l2 sig_type=std_logic lab=vin}
N 990 -30 160 -30 {lab=vref}
N 160 -30 160 170 {lab=vref}
C {devices/vsource.sym} 160 200 0 0 {name=vref value="0.6" savecurrent=false}
C {devices/gnd.sym} 160 230 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 160 170 0 0 {name=l4 sig_type=std_logic lab=vref}
N 990 -10 260 -10 {lab=en}
N 260 -10 260 170 {lab=en}
C {devices/vsource.sym} 260 200 0 0 {name=ven value="\{vdd\}" savecurrent=false}
C {devices/gnd.sym} 260 230 0 0 {name=l5 lab=0}
C {devices/lab_pin.sym} 260 170 0 0 {name=l6 sig_type=std_logic lab=en}
N 990 -50 960 -50 {lab=0}
C {devices/gnd.sym} 960 -50 1 0 {name=l7 lab=0}
N 990 10 380 10 {lab=vout}
N 990 30 950 30 {lab=sense}
C {devices/capa.sym} 380 200 0 0 {name=cload m=1 value=100p}
C {devices/gnd.sym} 380 230 0 0 {name=l8 lab=0}
C {devices/lab_pin.sym} 380 170 0 0 {name=l9 sig_type=std_logic lab=vout}
C {devices/bsource.sym} 500 200 2 1 {name=bclamp VAR=i FUNC=1m*max(-v(vout),0) m=1}
C {devices/gnd.sym} 500 230 0 0 {name=l10 lab=0}
C {devices/bsource.sym} 830 400 0 1 {name=bload VAR=i FUNC=\{iload\}*tanh(max(v(vout),0)/50m) m=1}
C {devices/gnd.sym} 830 430 0 0 {name=l11 lab=0}
N 380 10 380 170 {lab=vout}
N 500 10 500 170 {lab=vout}
N 830 10 830 370 {lab=vout}
N 890 10 890 570 {lab=vout}
C {devices/vsource.sym} 890 600 0 1 {name=vprobe value="dc 0 ac 0" savecurrent=false}
N 890 630 890 660 {lab=sense}
N 890 660 950 660 {lab=sense}
N 950 30 950 660 {lab=sense}
C {devices/lab_pin.sym} 950 660 0 1 {name=l13 sig_type=std_logic lab=sense}
C {devices/isource.sym} 700 600 0 0 {name=iprobe value="dc 0 ac 0"}
C {devices/gnd.sym} 700 570 2 0 {name=l30 lab=0}
C {devices/lab_pin.sym} 700 630 0 0 {name=l31 sig_type=std_logic lab=sense}
C {devices/isource.sym} 700 900 2 0 {name=ikick value="pulse(0 100u \{t_kick\} 100p 100p 0.9n)"}
C {devices/lab_pin.sym} 700 870 0 0 {name=l32 sig_type=std_logic lab=xdut.gate}
C {devices/gnd.sym} 700 930 0 0 {name=l33 lab=0}
N 990 50 970 50 {lab=0}
N 990 70 970 70 {lab=0}
N 970 50 970 70 {lab=0}
C {devices/gnd.sym} 970 70 0 0 {name=l14 lab=0}
N 1210 -70 1290 -70 {lab=0}
N 1210 -50 1290 -50 {lab=0}
N 1210 -10 1290 -10 {lab=0}
N 1210 10 1290 10 {lab=0}
N 1210 30 1290 30 {lab=0}
N 1210 50 1290 50 {lab=0}
N 1210 70 1290 70 {lab=0}
N 1290 -70 1290 70 {lab=0}
C {devices/gnd.sym} 1290 70 0 0 {name=l15 lab=0}
N 1210 -30 1260 -30 {lab=tp}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l16 sig_type=std_logic lab=tp}
T {LDO CORE ALONE} 1400 -200 0 0 0.6 0.6 {}
C {ldo_core.sym} 2100 0 0 0 {name=xcore}
N 2000 -40 1960 -40 {lab=vin}
C {devices/lab_pin.sym} 1960 -40 0 0 {name=l17 sig_type=std_logic lab=vin}
N 2000 0 1960 0 {lab=vref}
C {devices/lab_pin.sym} 1960 0 0 0 {name=l18 sig_type=std_logic lab=vref}
N 2000 20 1960 20 {lab=en}
C {devices/lab_pin.sym} 1960 20 0 0 {name=l19 sig_type=std_logic lab=en}
N 2000 -20 1980 -20 {lab=0}
C {devices/gnd.sym} 1980 -20 1 0 {name=l20 lab=0}
N 2000 40 1400 40 {lab=vout_core}
N 2200 -30 2300 -30 {lab=sense_core}
C {devices/capa.sym} 1400 200 0 0 {name=cload_core m=1 value=100p}
C {devices/gnd.sym} 1400 230 0 0 {name=l21 lab=0}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l22 sig_type=std_logic lab=vout_core}
C {devices/bsource.sym} 1520 200 2 1 {name=bclamp_core VAR=i FUNC=1m*max(-v(vout_core),0) m=1}
C {devices/gnd.sym} 1520 230 0 0 {name=l23 lab=0}
C {devices/bsource.sym} 1850 400 0 1 {name=bload_core VAR=i FUNC=\{iload\}*tanh(max(v(vout_core),0)/50m) m=1}
C {devices/gnd.sym} 1850 430 0 0 {name=l24 lab=0}
N 1400 40 1400 170 {lab=vout_core}
N 1520 40 1520 170 {lab=vout_core}
N 1850 40 1850 370 {lab=vout_core}
N 1910 40 1910 570 {lab=vout_core}
C {devices/vsource.sym} 1910 600 0 1 {name=vprobe_core value="dc 0 ac 0" savecurrent=false}
N 1910 630 1910 660 {lab=sense_core}
N 1910 660 2300 660 {lab=sense_core}
N 2300 -30 2300 660 {lab=sense_core}
C {devices/lab_pin.sym} 2300 660 0 1 {name=l26 sig_type=std_logic lab=sense_core}
C {devices/isource.sym} 1700 600 0 0 {name=iprobe_core value="dc 0 ac 0"}
C {devices/gnd.sym} 1700 570 2 0 {name=l34 lab=0}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l35 sig_type=std_logic lab=sense_core}
C {devices/isource.sym} 1700 900 2 0 {name=ikick_core value="pulse(0 100u \{t_kick\} 100p 100p 0.9n)"}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l36 sig_type=std_logic lab=gate_core}
C {devices/gnd.sym} 1700 930 0 0 {name=l37 lab=0}
N 2200 -10 2220 -10 {lab=fb_core}
C {devices/lab_pin.sym} 2220 -10 0 1 {name=l27 sig_type=std_logic lab=fb_core}
N 2200 10 2220 10 {lab=ea_core}
C {devices/lab_pin.sym} 2220 10 0 1 {name=l28 sig_type=std_logic lab=ea_core}
N 2200 30 2220 30 {lab=gate_core}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l29 sig_type=std_logic lab=gate_core}
C {devices/code_shown.sym} 60 1080 0 0 {name=cards only_toplevel=true value=".param iload=0
.param t_kick=1u t_end=11u
.csparam t_kick=\{t_kick\}
.csparam t_end=\{t_end\}

* In the sign-off run ldo_core has a layout, so both blocks run on its
* extracted netlist. With ngspice's default gmin of 1e-12 S, Newton's method
* fails on that operating point at about half the points, and gmin stepping
* then takes 20 to 40 s. At 3e-12 S it converges directly at two thirds of
* them: at tt, -40 C, 1.6 V and no load in 1.2 s against 22 s, with VOUT
* 1 uV from the default's answer. Both blocks carry the same gmin.
* keepopinfo keeps the first AC sweep's operating point for the rails check,
* so no separate op is run.
.options klu itl1=500 gmin=3e-12 keepopinfo
.nodeset v(vout)=1.2 v(xdut.fb)=0.6 v(vout_core)=1.2 v(fb_core)=0.6"}
C {devices/code_shown.sym} 1400 1080 0 0 {name=control only_toplevel=true value=".control
* LOOP GAIN
* Voltage injection, then current injection, as in the loop bench. Cc hangs
* on SENSE, so the divider side of the break no longer looks like megaohms
* and voltage injection alone misreads the margin. Each sweep excites both
* blocks' probes; the two blocks share only ideal sources, which are AC
* grounds. A point that gmin stepping leaves outside the rails is solved
* again by source stepping, as in the loop and small-step benches.
* Each sweep's plot is taken by name as it is made, and the operating point
* that keepopinfo keeps is the plot made just before it.
alter vprobe acmag=1
alter vprobe_core acmag=1
ac dec 20 1k 100meg
set vplot = $curplot
setplot previous
if v(vout) < -0.1 | v(vout) > v(vin) + 0.1 | v(xdut.fb) < -0.1 | v(xdut.fb) > v(vin) + 0.1 | v(vout_core) < -0.1 | v(vout_core) > v(vin) + 0.1 | v(fb_core) < -0.1 | v(fb_core) > v(vin) + 0.1 | v(xdut.gate) < -0.1 | v(xdut.gate) > v(vin) + 0.1 | v(gate_core) < -0.1 | v(gate_core) > v(vin) + 0.1
  option gminsteps=0
  ac dec 20 1k 100meg
  set vplot = $curplot
  setplot previous
end
alter vprobe acmag=0
alter vprobe_core acmag=0
alter iprobe acmag=1
alter iprobe_core acmag=1
ac dec 20 1k 100meg
let v1 = \{$vplot\}.v(vout)
let i1 = \{$vplot\}.i(vprobe)
let v2 = v(vout)
let i2 = i(vprobe)
wrdata loop.txt v1 i1 v2 i2
let v1_core = \{$vplot\}.v(vout_core)
let i1_core = \{$vplot\}.i(vprobe_core)
let v2_core = v(vout_core)
let i2_core = i(vprobe_core)
wrdata loop_core.txt v1_core i1_core v2_core i2_core

* OUTPUTS FOR DVOUT
* dvout_mv is the difference of two operating points, so they are solved
* again to a relative tolerance of a millionth once the sweeps are done: at
* the default thousandth one of them landed 0.38 mV off at tt, -40 C, 1.6 V,
* 2 mA. Solving the sweeps' own operating point that tightly sent gmin
* stepping at fs, 27 C, 1.6 V, 2 mA into source stepping, which ended on a
* false solution (VOUT at 1.136 V, no loop gain) with one extraction of the
* core, so the sweeps keep the default.
option reltol=1e-6
op
if v(vout) < -0.1 | v(vout) > v(vin) + 0.1 | v(xdut.fb) < -0.1 | v(xdut.fb) > v(vin) + 0.1 | v(vout_core) < -0.1 | v(vout_core) > v(vin) + 0.1 | v(fb_core) < -0.1 | v(fb_core) > v(vin) + 0.1 | v(xdut.gate) < -0.1 | v(xdut.gate) > v(vin) + 0.1 | v(gate_core) < -0.1 | v(gate_core) > v(vin) + 0.1
  option gminsteps=0
  op
end
wrdata op.txt v(vin) v(vout) v(vout_core)
option reltol=1e-3

* GATE KICK
* Step bound and tolerances as in the small-step bench.
echo \\"kick $&t_kick $&t_end\\" > windows.txt
option abstol=1e-15 chgtol=1e-18 trtol=1
tran 40n $&t_end
wrdata kick.txt v(vout) v(xdut.gate) v(vout_core) v(gate_core)
.endc"}
