* VOUT change over VIN from 1.6 to 1.95 V at 2 mA
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en vin 0
bload vout 0 i=2m*tanh(max(v(vout),0)/50m)

* SOLVER
* The operating point is solved at the corner's supply, then VIN is swept.
* The same clamp, starting guesses and source-stepping fallback as the
* regulation bench. Most sweep points need gmin stepping, and at some corners
* one lands on a false solution (in the dropout bench at sf, -40 C, VIN =
* 1.68 V, VOUT at 0 V with the gate at 17 V), so a sweep with a point outside the rails is run again by
* source stepping and each point is taken from a sweep that holds it inside.
* Where neither does, no figure is printed.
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
echo "vout_at_corner = $&v(vout)"
dc vin 1.6 1.95 0.05
let first_outside = (v(vout) lt -0.1) or (v(vout) gt v(vin) + 0.1) or (v(xdut.fb) lt -0.1) or (v(xdut.fb) gt v(vin) + 0.1) or (v(xdut.gate) lt -0.1) or (v(xdut.gate) gt v(vin) + 0.1)
let vout_true = v(vout)
let figure_valid = 1
if vecmax(first_outside) > 0
  option gminsteps=0
  dc vin 1.6 1.95 0.05
  let second_outside = (v(vout) lt -0.1) or (v(vout) gt v(vin) + 0.1) or (v(xdut.fb) lt -0.1) or (v(xdut.fb) gt v(vin) + 0.1) or (v(xdut.gate) lt -0.1) or (v(xdut.gate) gt v(vin) + 0.1)
  let vout_true = (1 - dc1.first_outside) * dc1.vout_true + dc1.first_outside * v(vout)
  let outside_both = vecmax(dc1.first_outside and second_outside)
* the second sweep is a new plot, so the flag is set again there
  let figure_valid = 1
  let first_count = mean(dc1.first_outside) * length(dc1.first_outside)
  let second_count = mean(second_outside) * length(second_outside)
  echo "points outside the rails: $&first_count, again by source stepping: $&second_count"
  if outside_both > 0
    let figure_valid = 0
    echo "no figure: a point lies outside the rails in both sweeps"
  end
end
meas dc vout_low find vout_true at=1.6
meas dc vout_high find vout_true at=1.95
let slope = (vout_high - vout_low) / 0.35 * 1000
if figure_valid > 0
  echo "mv_per_v = $&slope"
end
.endc
.end
