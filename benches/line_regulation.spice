* VOUT change over VIN from 1.6 to 1.95 V at 2 mA
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en vin 0
bload vout 0 i=2m*tanh(max(v(vout),0)/50m)

* SOLVER
* The operating point is solved at the corner's supply, then VIN is swept.
* The same clamp, starting guesses and source-stepping fallback as the
* regulation bench.
bclamp 0 vout i=1m*max(-v(vout),0)
.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
op
if v(vout) < -0.1 | v(vout) > v(vin) + 0.1 | v(xdut.fb) < -0.1 | v(xdut.fb) > v(vin) + 0.1 | v(xdut.gate) < -0.1 | v(xdut.gate) > v(vin) + 0.1
  option gminsteps=0
  op
end
echo "vout_at_corner = $&v(vout)"
dc vin 1.6 1.95 0.05
meas dc vout_low find v(vout) at=1.6
meas dc vout_high find v(vout) at=1.95
let slope = (vout_high - vout_low) / 0.35 * 1000
echo "mv_per_v = $&slope"
.endc
.end
