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

* the pass-gate channel's low-range branch: M1p with source and n-well on the path (S),
* a switch in its drain leg (on with C high) and one in M1's drain leg (on with C low)
.subckt low_range_branch S G D C CB VIN VSS
XM1P DP G S S sky130_fd_pr__pfet_01v8 W=1 L=4
XSP DP VSS C CB VIN VSS transmission_gate_mux
XSN S D CB C VIN VSS transmission_gate_mux
.ends

.subckt probe VIN VSS A B C P TP IN0 IN1 IN2 IN3 MON_N MON_P MON_VT MON_VS MON_PL
* inverse of P and the inverse selects, inverters on VIN
XIP P PB VIN VSS inverter_decode
XIA A AB VIN VSS inverter_decode
XIB B BB VIN VSS inverter_decode
XIC C CB VIN VSS inverter_decode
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
XM13 D3N IN3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4
* IN3's low-range branch: C low keeps XM13, C high reads IN3 through M1p
XLB D3 IN3 D3N C CB VIN VSS low_range_branch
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
* MON_PL: two copies of M1p, source and n-well on the pin, gate and drain on VSS
XMPL1 VSS VSS MON_PL MON_PL sky130_fd_pr__pfet_01v8 W=1 L=4
XMPL2 VSS VSS MON_PL MON_PL sky130_fd_pr__pfet_01v8 W=1 L=4
.ends
