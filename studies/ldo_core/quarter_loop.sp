* loop gain with the cells given, no load, Tian probe between VOUT and SENSE
.include corner.spice
.include params.spice
.include cells.spice
xdut vin 0 vref en vout sense 0 0 0 0 tp 0 0 0 0 0 ldo
vin vin 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
bload vout 0 i={iload}*tanh(max(v(vout),0)/50m)
cload vout 0 100p
vprobe vout sense dc 0 ac 0
iprobe 0 sense dc 0 ac 0
bclamp 0 vout i=1m*max(-v(vout),0)
.nodeset v(vout)=1.2

.control
op
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 1g
let v1 = ac1.v(vout)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(vout)
let i2 = ac2.i(vprobe)
wrdata loop.txt v1 i1 v2 i2
let tv = -v1 / (v1 - 1)
let ti = -i2 / (i2 + 1)
let t = (tv * ti - 1) / (tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac ugf_hz when t_db=0
meas ac phase_deg find t_deg when t_db=0
let pm = 180 + phase_deg
echo "pm_deg = $&pm"
.endc
.end
