* DELIBERATE TEST BUG: a trig/targ meas whose target node is not in the circuit (v(nonode)).
* Must be caught by ixant.sim.run: ngspice prints "Error: measure  dn  trig(TARG) : no such
* vector as 'v(nonode)'" and exits 0 (tests/3_extraction_sim/test_sim_garbled.py).
V1 a 0 PULSE(0 1.8 100p 50p 50p 500p 2n)
R1 a y 1k
C1 y 0 5f
.tran 1p 1n
.control
run
meas tran vy find v(y) at=0.5n
meas tran dn trig v(a) val=0.9 rise=1 targ v(nonode) val=0.9 rise=1
.endc
