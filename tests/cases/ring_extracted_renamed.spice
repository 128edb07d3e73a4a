* ring labelled with another port name
.subckt ring SUB
Cw0 SUB untied_substrate 4.67456e-15
.ends ring
