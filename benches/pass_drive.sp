* pass array drain current at the dropout point, gate at VSS
xdut d g s pass_array_ldo
vs s 0 {vdd}
vg g 0 0
vd d 0 1.164

.control
op
let id_ma = i(vd) * 1000
echo "id_ma = $&id_ma"
.endc
.end
