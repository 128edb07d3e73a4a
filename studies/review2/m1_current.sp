* sense transistor M1 drain current at low node voltages
.include corner.spice

xm1 drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdrain drain 0 1.5
vgate gate 0 0.5

.control
* Work vectors are made in the const plot first, because a vector made after an op lives only in that op's plot.
setplot const
let cex_farad = 100e-12
let drop_volt = 20e-3
compose gate_volts values 0.15 0.3 0.5
let gate_volt = 0
let drain_amp = 0
let drop_second = 0
let index = 0

* CHANNEL CURRENT AND DECAY TIME
* The channel current is read from the model, because at 0.15 V the terminal current is below the gmin leakage that the simulator adds across the drain junction.
foreach point 150mv 300mv 500mv
  let gate_volt = gate_volts[index]
  alter vgate dc = $&gate_volt
  op
  let drain_amp = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let drop_second = cex_farad*drop_volt/drain_amp
  echo "id_a_$point = $&drain_amp"
  echo "t20mv_s_$point = $&drop_second"
  let index = index + 1
end
.endc
.end
