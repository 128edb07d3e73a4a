* star of three arms on VIN around a node without devices
.subckt star VIN VOUT G VSS
X1 d1 G VIN__b VIN sky130_fd_pr__pfet_01v8 w=1 l=1
X2 d2 G VIN__c VIN__c sky130_fd_pr__pfet_01v8 w=1 l=1
X3 VOUT G d1 VIN sky130_fd_pr__pfet_01v8 w=1 l=1
X4 d2 G d1 VIN__c sky130_fd_pr__pfet_01v8 w=1 l=1
Rw0 VIN__hub VIN 100
Rw1 VIN__hub VIN__b 200
Rw2 VIN__hub VIN__c 400
Rw3 VOUT VOUT__x 5
Rw4 VOUT__x d2 7
Cw0 VIN__hub d1 7e-15
Cw1 VIN__hub VIN__b 3.5e-15
Cw2 VIN__hub d2 1e-15
Cw3 VIN__b d1 2e-15
.ends star
