* VIN to VOUT rejection at 10 kHz, 2 mA
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 dc {vdd} ac 1
vref vref 0 0.6
ven en 0 {vdd}
bload vout 0 i=2m*tanh(max(v(vout),0)/50m)
cload vout 0 100p

* SOLVER
* The same clamp, starting guesses and source-stepping fallback as the
* regulation bench.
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
end
ac lin 1 10k 10k
let rejection = -db(v(vout))
echo "psrr_10k_db = $&rejection"
.endc
.end
