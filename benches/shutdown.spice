* VIN current with EN low and no load: the block starts, then EN falls to en_frac VIN
.param en_frac=0
xdut vin 0 vref en vout vout 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 pwl(0 0 1u {vdd})
vref vref 0 0.6
ven en 0 pwl(0 0 1u {vdd} 30u {vdd} 31u {en_frac*vdd})
cload vout 0 100p

* The block runs for 29 us before EN falls, so a fault that keeps the bias or
* the driver running shows as current. VOUT then decays through the divider
* (about 250 kOhm and 100 pF) for about five time constants before the VIN
* current is averaged.
.control
tran 100n 151u uic
meas tran vout_enabled find v(vout) at=29u
meas tran ivin avg i(vin) from=131u to=151u
meas tran vout_disabled find v(vout) at=151u
let ivin_ua = -ivin * 1e6
echo "ivin_ua = $&ivin_ua"
.endc
.end
