* driver floor and pass current with VOUT held at 1.164 V and the amplifier driven fully on
.include corner.spice
.include params.spice
.include cells.spice
xdut vin 0 vref en vout 0 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
vout vout 0 1.164

.control
op
let floor = v(xdut.gate)
let pass_ma = i(vout) * 1000
echo "gate_floor_v = $&floor"
echo "pass_at_floor_ma = $&pass_ma"
.endc
.end
