* cap_mim_m3_1 arrays against one 35 x 35 um device, AC at 1 MHz
.include corner.spice
.include cells.spice

vsingle single 0 dc 0 ac 1
xsingle single 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35

vcc cc 0 dc 0 ac 1
xcc cc 0 mim_cap_cc

vsmall small 0 dc 0 ac 1
xsmall small 0 mim_cap_small

.control
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6
let single_ff = mag(vsingle#branch) / omega * 1e15
let cc_ff = mag(vcc#branch) / omega * 1e15
let small_ff = mag(vsmall#branch) / omega * 1e15
let cc_over_single_pct = (cc_ff / single_ff - 1) * 100
print single_ff cc_ff small_ff cc_over_single_pct
.endc
.end
