* start-up from all nodes at 0 V, VIN and EN rising together over 1 us, 2 mA load
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 pwl(0 0 1u {vdd})
vref vref 0 0.6
ven en 0 pwl(0 0 1u {vdd})
bload vout 0 i=2m*tanh(max(v(vout),0)/50m)
cload vout 0 100p

.control
tran 10n 21u uic
meas tran vout_20us find v(vout) at=21u
.endc
.end
