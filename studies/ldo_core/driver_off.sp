* driver top with the error amplifier driven to its limit, SENSE tied to VIN
.include corner.spice
.include params.spice
.include cells.spice
xdut vin 0 vref en vout vin 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
rload vout 0 1.2meg

.control
op
let top = v(vin) - v(xdut.gate)
let pass_ua = @m.xdut.xcore.xpass.xm1.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "gate_below_vin_v = $&top"
echo "pass_ua = $&pass_ua"
.endc
.end
