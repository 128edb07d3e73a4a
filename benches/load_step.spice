* 0 to 2 mA load step with a 1 us edge at 5 us, into the 100 pF load
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
bload vout 0 i=2m*min(max((time-5u)/1u,0),1)*tanh(max(v(vout),0)/50m)
cload vout 0 100p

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
tran 10n 30u
meas tran vout_before find v(vout) at=4.9u
meas tran vout_least min v(vout) from=5u to=30u
meas tran vout_after find v(vout) at=29.9u
let undershoot = (vout_before - vout_least) * 1000
echo "undershoot_mv = $&undershoot"
.endc
.end
