.subckt ldo VIN VSS VREF EN VOUT SENSE A B P TP MON_N MON_P MON_VT
* PROBE PORTS
* A, B, P, TP and the monitor pins have no circuit yet; the probe fills them in.
XCORE VIN VSS VREF EN VOUT SENSE ldo_core
.ends
