.subckt ldo_core VIN VSS VREF EN VOUT SENSE FB EA GATE
* BIAS: weak-inversion beta multiplier
XMB1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=1
XMB2 pb nb rs VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=4
XRB rs VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8 mult=1 m=1
* pb mirror: diode, then the nb, tail, dtail and gate sources
XPB pb nb tail dtail GATE VIN VIN mirror_pfet_pb
* START-UP
XMS1 su enb VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 m=1
XMS2 su nb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1
XMS3 pb su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 m=1
XMS4 su enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 m=1
* ENABLE: input inverter with its threshold near half VIN, then a buffer, so every switch sees full levels
XMI1 enb EN VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=1
XMI2 enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 m=1
XMI3 eni enb VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
XMI4 eni enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
XME1 nb enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
XME2 pb eni VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
XME3 GATE eni VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
* ERROR AMPLIFIER: feedback on the diode side
* pass-current copy that speeds the amplifier up under load
XMSE tail GATE VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=1
XEA da EA FB VREF tail VIN diff_pair_pfet_lvt_ea
XLOAD da EA VSS VSS mirror_nfet_ea_load
* DRIVER: lvt pair steered by EA against VREF, EA side mirrored into the gate diode
XDRV db VSS EA VREF dtail VIN diff_pair_pfet_lvt_driver
XDMIR db GATE VSS VSS mirror_nfet_driver
XMPD GATE GATE VIN VIN sky130_fd_pr__pfet_01v8 W=1.86 L=0.18 nf=1 m=1
XRG GATE VIN VSS sky130_fd_pr__res_xhigh_po_0p35 L=8 mult=1 m=1
* PASS
XPASS VOUT GATE VIN pass_array_ldo_ring
* COMPENSATION
XCC EA SENSE mim_cap_cc
* DIVIDER: five strings of five units per half
XDIV SENSE FB VSS VSS divider_feedback
.ends
