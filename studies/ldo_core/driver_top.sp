* driver top and pass leakage at no load
.include corner.spice
.include params.spice
.include cells.spice
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
bclamp 0 vout i=1m*max(-v(vout),0)
.nodeset v(vout)=1.2

.control
op
let top = v(vin) - v(xdut.gate)
let pass_ua = @m.xdut.xcore.xpass.xm1.msky130_fd_pr__pfet_01v8[id] * 1e6
let divider_ua = v(vout) / 250k * 1e6
echo "gate_below_vin_v = $&top"
echo "pass_ua = $&pass_ua"
echo "vout = $&v(vout)"
.endc
.end
