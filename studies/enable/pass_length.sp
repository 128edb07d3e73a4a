* pass device at L = 0.15 and 0.18 um: leakage with the gate at VIN, drive with the gate at the driver's floor;
* currents in uA, positive from source to drain
.include corner.spice
.include params.spice
vs s 0 {vsup}
vg g 0 {vgate}
vd d 0 {vdrain}
xshort d g s s sky130_fd_pr__pfet_01v8 W=45 L=0.15 nf=9
xlong d g s s sky130_fd_pr__pfet_01v8 W=45 L=0.18 nf=9
xlong55 d g s s sky130_fd_pr__pfet_01v8 W=55 L=0.18 nf=11

.control
op
let short_ua = @m.xshort.msky130_fd_pr__pfet_01v8[id] * 1e6
let long_ua = @m.xlong.msky130_fd_pr__pfet_01v8[id] * 1e6
let long55_ua = @m.xlong55.msky130_fd_pr__pfet_01v8[id] * 1e6
echo "l015_w45_ua = $&short_ua"
echo "l018_w45_ua = $&long_ua"
echo "l018_w55_ua = $&long55_ua"
.endc
.end
