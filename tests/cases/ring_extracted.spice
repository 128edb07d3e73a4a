* ring, extracted by Magic
.subckt ring NW
Cw0 NW untied_substrate 4.67456e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ring
