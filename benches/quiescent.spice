* VIN current at no load, EN high, P low
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}

* LDO CORE ALONE
* Its own VIN source, so that the difference of the two currents is what
* the probe draws with P low.
xcore vin_core 0 vref en vout_core vout_core fb_core ea_core gate_core ldo_core
vin_core vin_core 0 {vdd}

* SOLVER
* The clamp acts only below ground and the node sets are starting guesses. At
* some corners and samples gmin stepping still ends far outside the rails (VOUT
* at -4 to -11 V), so such a point is solved again by source stepping, which
* alone fails at others (125 C, no load).
bclamp 0 vout i=1m*max(-v(vout),0)
bclamp_core 0 vout_core i=1m*max(-v(vout_core),0)
.nodeset v(vout)=1.2 v(xdut.fb)=0.6 v(vout_core)=1.2 v(fb_core)=0.6

.control
op
if v(vout) < -0.1 | v(vout) > v(vin) + 0.1 | v(xdut.fb) < -0.1 | v(xdut.fb) > v(vin) + 0.1 | v(vout_core) < -0.1 | v(vout_core) > v(vin) + 0.1 | v(fb_core) < -0.1 | v(fb_core) > v(vin) + 0.1
  option gminsteps=0
  op
end
let iq = -i(vin) * 1e6
echo "iq_ua = $&iq"
let iq_core = -i(vin_core) * 1e6
echo "iq_core_ua = $&iq_core"
let leak = (i(vin_core) - i(vin)) * 1e9
echo "probe_leak_na = $&leak"
.endc
.end
