* input offset of the EA pair, drain currents forced equal
xdut da db ga gb s bulk diff_pair_pfet_lvt_ea
vbulk bulk 0 {vdd}
itail bulk s 1.5u
vga ga 0 0.6
vgb gb 0 0.6
vda da 0 0.5
vdb db 0 0.5

* OFFSET SEARCH
* Vectors die with each new operating point, so the search is carried in
* variables. A search that has not settled to 1 pA prints nan, which fails.
.control
op
let imbalance = i(vda) - i(vdb)
set imbalance = $&imbalance
alter vga dc = 0.601
op
let slope = (i(vda) - i(vdb) - $imbalance) / 1m
set slope = $&slope
let offset = -$imbalance / $slope
set offset = $&offset
repeat 4
  alter vga dc = 0.6 + $offset
  op
  let offset = $offset - (i(vda) - i(vdb)) / $slope
  set offset = $&offset
end
let offset_mv = $offset * 1000
if abs(i(vda) - i(vdb)) > 1e-12
  echo "offset_mv = nan"
else
  echo "offset_mv = $&offset_mv"
end
.endc
.end
