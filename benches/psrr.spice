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
