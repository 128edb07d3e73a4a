* quiescent current by branch at no load
.include corner.spice
.include params.spice
.include cells.spice
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
bclamp 0 vout i=1m*max(-v(vout),0)
.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
op
let ea_tail = @m.xdut.xcore.xpb.xmc.msky130_fd_pr__pfet_01v8[id] * 1e6
let ea_speedup = @m.xdut.xcore.xmse.msky130_fd_pr__pfet_01v8[id] * 1e6
let driver_tail = @m.xdut.xcore.xpb.xmd.msky130_fd_pr__pfet_01v8[id] * 1e6
let gate_pullup = @m.xdut.xcore.xpb.xme.msky130_fd_pr__pfet_01v8[id] * 1e6
let bias = (@m.xdut.xcore.xpb.xma.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xpb.xmb.msky130_fd_pr__pfet_01v8[id]) * 1e6
let startup = @m.xdut.xcore.xms1.msky130_fd_pr__pfet_01v8[id] * 1e6
let pass = @m.xdut.xcore.xpass.xm1.msky130_fd_pr__pfet_01v8[id] * 1e6
let diode = @m.xdut.xcore.xmpd.msky130_fd_pr__pfet_01v8[id] * 1e6
let total = -i(vin) * 1e6
echo "ea_tail_ua = $&ea_tail"
echo "ea_speedup_ua = $&ea_speedup"
echo "driver_tail_ua = $&driver_tail"
echo "gate_pullup_ua = $&gate_pullup"
echo "bias_ua = $&bias"
echo "startup_ua = $&startup"
echo "pass_ua = $&pass"
echo "gate_diode_ua = $&diode"
echo "total_ua = $&total"
.endc
.end
