* gate capacitance of the pass device at the operating point, 2 mA
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
bload vout 0 i={iload}*tanh(max(v(vout),0)/50m)
cload vout 0 100p
bclamp 0 vout i=1m*max(-v(vout),0)
.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
op
let pass_cgg = @m.xdut.xcore.xpass.xm1.msky130_fd_pr__pfet_01v8[cgg]
echo "pass_cgg_farad = $&pass_cgg"
.endc
.end
