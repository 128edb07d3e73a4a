* pass device gate voltage and transconductance at fixed drain current
.include corner.spice

xpass drain gate source source sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10
vsource source 0 1.6
vdrop source drain 0.4

* GATE SERVO
* The difference between the drain current and iforce flows into 100 MOhm at the gate, so the gate settles where they match within a few nA.
* This loop has one solution. A servo on the drain voltage instead can settle with the device off and its drain junction forward biased.
fcopy 0 gate vdrop -1
iforce gate 0 2e-3
rservo gate 0 1e8

.control
* Work vectors are made in the const plot first, because a vector made after an op lives only in that op's plot.
setplot const
compose source_volts values 1.6 1.6 1.6 1.6 1.6 1.8 1.8 1.8 1.8 1.8
compose drain_amps values 50e-6 200e-6 500e-6 1e-3 2e-3 50e-6 200e-6 500e-6 1e-3 2e-3
let step = 0.01
let driver_standing_amp = 8e-6
let full_amp = 2e-3
let source_volt = 0
let drain_amp = 0
let forced_amp = 0
let gate_low = 0
let gate_high = 0
let gate_volt = 0
let gm_siemens = 0
let gm_over_id = 0
let gm_all = vector(10)
let gm_ratio = 0
let driver_ratio_n10 = 0
let driver_ratio_n20 = 0
let driver_over_gm_n10 = 0
let driver_over_gm_n20 = 0
let index = 0

* GATE VOLTAGE AND GM
* gm is taken from the gate shift over a +/-1 % current step, so that the diffusion resistance outside the intrinsic device is included.
foreach point 1p6v_50ua 1p6v_200ua 1p6v_500ua 1p6v_1000ua 1p6v_2000ua 1p8v_50ua 1p8v_200ua 1p8v_500ua 1p8v_1000ua 1p8v_2000ua
  let source_volt = source_volts[index]
  let drain_amp = drain_amps[index]
  alter vsource dc = $&source_volt

  let forced_amp = drain_amp*(1 - step)
  alter iforce dc = $&forced_amp
  op
  let gate_low = v(gate)

  let forced_amp = drain_amp*(1 + step)
  alter iforce dc = $&forced_amp
  op
  let gate_high = v(gate)

  alter iforce dc = $&drain_amp
  op
  let gate_volt = v(gate)

  let gm_siemens = 2*step*drain_amp/(gate_low - gate_high)
  let gm_over_id = gm_siemens/drain_amp
  let gm_all[index] = gm_siemens
  echo "vgate_v_$point = $&gate_volt"
  echo "gm_s_$point = $&gm_siemens"
  echo "gm_over_id_$point = $&gm_over_id"
  let index = index + 1
end

* RATIOS AGAINST FULL LOAD
let index = 0
foreach point 1p6v_50ua 1p6v_200ua 1p6v_500ua 1p6v_1000ua 1p6v_2000ua 1p8v_50ua 1p8v_200ua 1p8v_500ua 1p8v_1000ua 1p8v_2000ua
  let drain_amp = drain_amps[index]

  * full-load point of the same source
  let gm_ratio = gm_all[index]/gm_all[4 + 5*floor(index/5)]
  let driver_ratio_n10 = (driver_standing_amp + drain_amp/10)/(driver_standing_amp + full_amp/10)
  let driver_ratio_n20 = (driver_standing_amp + drain_amp/20)/(driver_standing_amp + full_amp/20)
  let driver_over_gm_n10 = driver_ratio_n10/gm_ratio
  let driver_over_gm_n20 = driver_ratio_n20/gm_ratio

  echo "gm_ratio_$point = $&gm_ratio"
  echo "driver_ratio_n10_$point = $&driver_ratio_n10"
  echo "driver_ratio_n20_$point = $&driver_ratio_n20"
  echo "driver_over_gm_n10_$point = $&driver_over_gm_n10"
  echo "driver_over_gm_n20_$point = $&driver_over_gm_n20"
  let index = index + 1
end
.endc
.end
