* amplifier at its operating point, with a small load
.param supply=1.8 iload=10u
xdut in out vdd 0 amp
vsupply vdd 0 {supply}
vin in 0 dc 0.9 ac 1
iload out 0 {iload}

* LOAD
bload out 0 i=v(out)/1meg
cload out 0 1p
rload out 0 100k m=2

* SOLVER
.option gminsteps=0
.nodeset v(out)=0.9

.control
op
echo "vout = $&v(out)"
.endc
.end
