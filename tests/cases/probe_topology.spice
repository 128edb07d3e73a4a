.subckt inverter_decode IN OUT VDD VSS
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.25
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends

* transmission gate: on when G is high and GB low; the PMOS n-well on its own port
.subckt transmission_gate_mux A Z G GB WELL VSS
XMN A G Z VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMP A GB Z WELL sky130_fd_pr__pfet_01v8 W=10 L=0.35
.ends

* the sense cell of Figure 1 of the 1992 probe paper: M3 precharges TP, M2 passes the decay, M1 senses G.
* M2's drain (W) and M1's drain (D) are separate ports so that a multiplexer can sit between them.
.subckt sense_cell_probe TP P PB W G D VIN VSS
XM3 TP P VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.25
XM2 W PB TP VIN sky130_fd_pr__pfet_01v8 W=10 L=0.35
XM1 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4
.ends

.subckt probe VIN VSS A B P TP IN0 IN1 IN2 IN3 MON_N MON_P MON_VT MON_VS
* inverse of P and the inverse selects, inverters on VIN
XIP P PB VIN VSS inverter_decode
XIA A AB VIN VSS inverter_decode
XIB B BB VIN VSS inverter_decode
* head with IN0's sense device
XSC TP P PB W IN0 D0 VIN VSS sense_cell_probe
* first level: A low selects X0, A high selects X1
XSA0 W X0 AB A VIN VSS transmission_gate_mux
XSA1 W X1 A AB VIN VSS transmission_gate_mux
* second level: B low selects D0 or D2, B high D1 or D3
XSB0 X0 D0 BB B VIN VSS transmission_gate_mux
XSB1 X0 D1 B BB VIN VSS transmission_gate_mux
XSB2 X1 D2 BB B VIN VSS transmission_gate_mux
XSB3 X1 D3 B BB VIN VSS transmission_gate_mux
* sense devices of IN1 to IN3, copies of M1
XM11 D1 IN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4
XM12 D2 IN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4
XM13 D3 IN3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4
* MON_N: two diode-connected copies of M1
XMN1 MON_N MON_N VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4
XMN2 MON_N MON_N VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4
* MON_P: diode-connected copies of M2 and of the switch PMOS (one type and size), source on the pin, n-well on VIN
XMP1 VSS VSS MON_P VIN sky130_fd_pr__pfet_01v8 W=10 L=0.35
XMP2 VSS VSS MON_P VIN sky130_fd_pr__pfet_01v8 W=10 L=0.35
* MON_VT: three copies of the switch NMOS, diode-connected on MON_VT; the third's source is the source-bias leg on MON_VS
XMV1 MON_VT MON_VT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMV2 MON_VT MON_VT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
XMV3 MON_VT MON_VT MON_VS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15
.ends
