* VIN current at no load, EN high, P low
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}

* LONE PROBE
* A second probe on its own VIN source, its inputs held at the LDO's node
* voltages after the first operating point, gives the probe's share of iq_ua.
xprobe vin_probe 0 0 0 0 0 tp_probe in0 in1 in2 in3 0 0 0 0 0 probe
vin_probe vin_probe 0 {vdd}
vn0 in0 0 0
vn1 in1 0 0
vn2 in2 0 0
vn3 in3 0 0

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
let iq = -i(vin) * 1e6
echo "iq_ua = $&iq"
let node0 = v(vout)
let node1 = v(xdut.fb)
let node2 = v(xdut.ea)
let node3 = v(xdut.gate)
alter vn0 dc = $&node0
alter vn1 dc = $&node1
alter vn2 dc = $&node2
alter vn3 dc = $&node3
op
let leak = -i(vin_probe) * 1e9
echo "probe_leak_na = $&leak"
.endc
.end
