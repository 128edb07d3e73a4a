* 200 uA load step with a 100 ns edge away from iload and back, then a 100 fC kick into the pass gate
.param iload=0
.param istep={iload < 1.9m ? 200u : -200u}
.param t_step=1u t_back=11u t_kick=21u t_end=31u
.csparam t_step={t_step}
.csparam t_back={t_back}
.csparam t_kick={t_kick}
.csparam t_end={t_end}
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
bload vout 0 i=({iload}+{istep}*(min(max((time-{t_step})/100n,0),1)-min(max((time-{t_back})/100n,0),1)))*tanh(max(v(vout),0)/50m)
cload vout 0 100p

* GATE KICK
* 100 fC into the gate: 100 uA for 1 ns, short against the fastest ring seen
* (about 25 ns a period at ff, 125 C, 2 mA), so the kick acts as a charge.
* ngspice drives a current source's current from its first node through the
* source to its second, so ground comes first.
ikick 0 xdut.gate pulse(0 100u {t_kick} 100p 100p 0.9n)

* SOLVER
* The clamp acts only below ground and the node sets are starting guesses. At
* some corners and samples gmin stepping still ends far outside the rails (VOUT
* at -4 to -11 V, or in the regulation bench's sample 36 at tt, 125 C, 1.95 V,
* 2 mA the pass gate at -16.7 V with VOUT at 1.373 V), so such a point is
* solved again by source stepping, which alone fails at others (125 C, no
* load).
bclamp 0 vout i=1m*max(-v(vout),0)
.nodeset v(vout)=1.2 v(xdut.fb)=0.6
* With P and C low the probe's sense nodes sit at ground through the M1
* devices and DP in the low-range branch is held only by leakage. Starting
* there, 7 of the regulation bench's 60 points without mismatch needed gmin
* stepping, against 30 without.
.nodeset v(xdut.xprobe.w)=0 v(xdut.xprobe.x0)=0 v(xdut.xprobe.x1)=0 v(xdut.xprobe.d0)=0 v(xdut.xprobe.d1)=0 v(xdut.xprobe.d2)=0 v(xdut.xprobe.d3)=0 v(xdut.xprobe.d3n)=0 v(xdut.xprobe.xlb.dp)=0.1

.control
op
if v(vout) < -0.1 | v(vout) > v(vin) + 0.1 | v(xdut.fb) < -0.1 | v(xdut.fb) > v(vin) + 0.1 | v(xdut.gate) < -0.1 | v(xdut.gate) > v(vin) + 0.1
  option gminsteps=0
  op
end
echo "step $&t_step $&t_back" > windows.txt
echo "back $&t_back $&t_kick" >> windows.txt
echo "kick $&t_kick $&t_end" >> windows.txt
* A 40 ns step bound, a fourteenth of the 570 ns ring at ss, 27 C, 1.95 V, no
* load. The tighter tolerances let ngspice's own step control follow the much
* faster ring at full load (CI time note, Small-step bound).
option abstol=1e-15 chgtol=1e-18 trtol=1
tran 40n $&t_end
wrdata ring.txt v(vout) v(xdut.gate)
.endc
.end
