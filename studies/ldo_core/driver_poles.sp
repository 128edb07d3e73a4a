* driver gain and bandwidth against the inner loop's crossover, closed loop at the operating point
.include corner.spice
.include params.spice
.include cells.spice
xdut vin 0 vref en vout sense 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
bload vout 0 i={iload}*tanh(max(v(vout),0)/50m)
cload vout 0 100p
vprobe vout sense dc 0 ac 1
bclamp 0 vout i=1m*max(-v(vout),0)
.nodeset v(vout)=1.2

.control
op
let gm_pass = @m.xdut.xcore.xpass.xm1.msky130_fd_pr__pfet_01v8[gm]
ac dec 40 100 10g
let driver = v(xdut.gate) / v(xdut.ea)
let driver_db = db(driver)
meas ac driver_gain_db find driver_db at=1k
let corner_db = driver_gain_db - 3
meas ac driver_3db_hz when driver_db=corner_db fall=1
let a0 = 10^(driver_gain_db/20)
let inner = a0 * op1.gm_pass / (2 * pi * 100p)
let ratio = driver_3db_hz / inner
let gm_pass_ms = op1.gm_pass * 1000
echo "gm_pass_ms = $&gm_pass_ms"
echo "driver_gain = $&a0"
echo "inner_crossover_hz = $&inner"
echo "driver_3db_hz = $&driver_3db_hz"
echo "pole_over_crossover = $&ratio"
.endc
.end
