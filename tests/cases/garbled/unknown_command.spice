* DELIBERATE TEST BUG: a control-section command ngspice does not have (frobnicate).
* Must be caught by ixant.sim.run: ngspice prints "frobnicate: no such command available in
* ngspice", runs on and exits 0 (tests/3_extraction_sim/test_sim_garbled.py).
V1 a 0 PULSE(0 1.8 100p 50p 50p 500p 2n)
R1 a y 1k
C1 y 0 5f
.tran 1p 1n
.control
run
frobnicate 3
meas tran vy find v(y) at=0.5n
.endc
