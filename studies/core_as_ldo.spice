* ldo_core alone under the block's port list, for the studies that compare the core's schematic and extracted
* netlists without the probe
.subckt ldo VIN VSS VREF EN VOUT SENSE A B C P TP MON_N MON_P MON_VT MON_VS MON_PL
XCORE VIN VSS VREF EN VOUT SENSE FB EA GATE ldo_core
.ends
