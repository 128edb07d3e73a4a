* EN thresholds: EN ramps from 0 to VIN and back over 100 us each, 2 mA load
.include corner.spice
.include params.spice
.include cells.spice
.csparam half={vdd/2}
.csparam vsup={vdd}
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 pwl(0 0 10u 0 110u {vdd} 130u {vdd} 230u 0)
bload vout 0 i=2m*tanh(max(v(vout),0)/50m)
cload vout 0 100p

.control
tran 50n 240u uic
meas tran en_rise find v(en) when v(xdut.xcore.eni)=$&half rise=1
meas tran en_fall find v(en) when v(xdut.xcore.eni)=$&half fall=1
meas tran vout_on find v(vout) at=125u
let rise_frac = en_rise / vsup
let fall_frac = en_fall / vsup
echo "rise_frac = $&rise_frac"
echo "fall_frac = $&fall_frac"
echo "vout_on = $&vout_on"
.endc
.end
