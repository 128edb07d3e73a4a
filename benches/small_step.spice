* 200 uA load step with a 100 ns edge at 5 us, towards the middle of the load range
.param iload=0
.param istep={iload < 1.9m ? 200u : -200u}
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
bload vout 0 i=({iload}+{istep}*min(max((time-5u)/100n,0),1))*tanh(max(v(vout),0)/50m)
cload vout 0 100p

* SOLVER
* The clamp acts only below ground and the node sets are starting guesses. At
* some corners and samples gmin stepping still ends far outside the rails (VOUT
* at -4 to -11 V), so such a point is solved again by source stepping, which
* alone fails at others (125 C, no load).
bclamp 0 vout i=1m*max(-v(vout),0)
.nodeset v(vout)=1.2 v(xdut.fb)=0.6

.control
op
if v(vout) < -0.1 | v(vout) > v(vin) + 0.1 | v(xdut.fb) < -0.1 | v(xdut.fb) > v(vin) + 0.1
  option gminsteps=0
  op
end
* A 20 ns step bound and 20 us after the step (CI time note, The probe on
* the running LDO). At every point of the rows the output was within 1 % of
* the step by 3.4 us after it, so the settling check's last 2 us hold still.
tran 20n 25u
wrdata step.txt v(vout)
.endc
.end
