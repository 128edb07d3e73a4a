* LDO core as it stood before the enable input was mended (design/ldo_core.spice at the
* matched-primitives landing). Kept for the enable study; not a design source.
.subckt ldo_core VIN VSS VREF EN VOUT SENSE
* BIAS: weak-inversion beta multiplier
XMB1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=1
XMB2 pb nb rs VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=4
XRB rs VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=8 mult=1 m=1
XMB3 pb pb VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 m=2
XMB4 nb pb VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 m=2
* START-UP
XMS1 su VSS VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 m=1
XMS2 su nb VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=1
XMS3 pb su VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 m=1
XMS4 su enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 m=1
* ENABLE
XMI1 enb EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
XMI2 enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
XME1 nb enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=1
XME2 pb EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=1
XME3 gate EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
* ERROR AMPLIFIER: feedback on the diode side
XMT tail pb VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 m=2
* pass-current copy that speeds the amplifier up under load
XMSE tail gate VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 m=1
XMA da fb tail VIN sky130_fd_pr__pfet_01v8_lvt W=6.5 L=4 nf=1 m=1
XMB ea VREF tail VIN sky130_fd_pr__pfet_01v8_lvt W=6.5 L=4 nf=1 m=1
XMLA da da VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 m=1
XMLB ea da VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 m=1
* DRIVER: lvt pair steered by ea against VREF, ea side mirrored into the gate diode
XMDT dtail pb VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 m=20
XMD1 db ea dtail VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=1
XMD2 VSS VREF dtail VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=1 m=1
XMNB db db VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=1
XMND gate db VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=24
XMGG gate pb VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 m=10
XMPD gate gate VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 m=1
* PASS
XMP VOUT gate VIN VIN sky130_fd_pr__pfet_01v8 W=45 L=0.15 nf=9 m=1
* COMPENSATION
XCC VOUT ea sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 m=1
* DIVIDER: five strings of five units per half
XR100 SENSE d100 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR101 d100 d101 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR102 d101 d102 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR103 d102 d103 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR104 d103 fb VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR110 SENSE d110 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR111 d110 d111 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR112 d111 d112 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR113 d112 d113 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR114 d113 fb VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR120 SENSE d120 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR121 d120 d121 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR122 d121 d122 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR123 d122 d123 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR124 d123 fb VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR130 SENSE d130 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR131 d130 d131 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR132 d131 d132 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR133 d132 d133 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR134 d133 fb VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR140 SENSE d140 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR141 d140 d141 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR142 d141 d142 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR143 d142 d143 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR144 d143 fb VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR200 fb d200 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR201 d200 d201 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR202 d201 d202 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR203 d202 d203 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR204 d203 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR210 fb d210 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR211 d210 d211 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR212 d211 d212 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR213 d212 d213 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR214 d213 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR220 fb d220 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR221 d220 d221 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR222 d221 d222 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR223 d222 d223 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR224 d223 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR230 fb d230 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR231 d230 d231 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR232 d231 d232 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR233 d232 d233 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR234 d233 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR240 fb d240 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR241 d240 d241 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR242 d241 d242 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR243 d242 d243 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
XR244 d243 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=17 mult=1 m=1
.ends
