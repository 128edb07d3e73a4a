* ring whose metal has come apart into two nets
.subckt ring NW
Cw0 NW untied_substrate 4.67456e-15
Cw1 a_120_40# untied_substrate 1.1e-15
.ends ring
