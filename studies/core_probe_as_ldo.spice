* ldo_core with the schematic probe under the block's port list, wired as ldo is, for the studies that run the
* probe benches on the core's schematic or extracted netlist
.subckt ldo VIN VSS VREF EN VOUT SENSE A B C P TP MON_N MON_P MON_VT MON_VS MON_PL
XCORE VIN VSS VREF EN VOUT SENSE FB EA GATE ldo_core
XPROBE VIN VSS A B C P TP VOUT FB EA GATE MON_N MON_P MON_VT MON_VS MON_PL probe
.ends
