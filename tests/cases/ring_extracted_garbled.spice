* ring cut off before its end
.subckt ring NW
Cw0 NW untied_substrate 4.67456e-15
