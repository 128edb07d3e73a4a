* start-up with VIN up and settled while EN was low, then again after an EN low pulse, 2 mA load
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 pwl(0 0 200u {vdd})
vref vref 0 0.6
ven en 0 pwl(0 0 300u 0 300.1u {vdd} 350u {vdd} 350.1u 0 400u 0 400.1u {vdd})
bload vout 0 i=2m*tanh(max(v(vout),0)/50m)
cload vout 0 100p

.control
* A 200 ns step bound: the edges are held by ngspice's own step control,
* and against 50 ns every figure moved by at most 0.3 mV at the 30 points
* (CI time note, The probe on the running LDO).
tran 200n 421u uic
meas tran vout_low find v(vout) at=299u
meas tran vout_first find v(vout) at=320.1u
meas tran vout_second find v(vout) at=420.1u
echo "vout_before_en = $&vout_low"
echo "vout_20us = $&vout_first"
echo "vout_20us_repeat = $&vout_second"
.endc
.end
