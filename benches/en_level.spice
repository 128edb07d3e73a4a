* EN at 0.7 VIN: VOUT over the last 80 us of 100 us from the operating point, and the start-up node
.param iload=0
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {0.7*vdd}
bload vout 0 i={iload}*tanh(max(v(vout),0)/50m)
cload vout 0 100p

* SOLVER
* The same clamp and starting guesses as the regulation bench.
bclamp 0 vout i=1m*max(-v(vout),0)
.nodeset v(vout)=1.2 v(xdut.fb)=0.6
* With P and C low the probe's sense nodes sit at ground through the M1
* devices and DP in the low-range branch is held only by leakage. Starting
* there, 7 of the regulation bench's 60 points without mismatch needed gmin
* stepping, against 30 without.
.nodeset v(xdut.xprobe.w)=0 v(xdut.xprobe.x0)=0 v(xdut.xprobe.x1)=0 v(xdut.xprobe.d0)=0 v(xdut.xprobe.d1)=0 v(xdut.xprobe.d2)=0 v(xdut.xprobe.d3)=0 v(xdut.xprobe.d3n)=0 v(xdut.xprobe.xlb.dp)=0.1

* Both the least and the greatest VOUT of the window are printed as vout, so
* the row's window judges each.
.control
tran 100n 100u
meas tran vout_least min v(vout) from=20u to=100u
meas tran vout_most max v(vout) from=20u to=100u
meas tran startup_node max v(xdut.xcore.su) from=20u to=100u
let vout_pp_mv = (vout_most - vout_least) * 1e3
echo "vout = $&vout_least"
echo "vout = $&vout_most"
echo "vout_pp_mv = $&vout_pp_mv"
echo "startup_node = $&startup_node"
.endc
.end
