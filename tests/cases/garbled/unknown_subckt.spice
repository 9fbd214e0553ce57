* DELIBERATE TEST BUG: an instance of a subcircuit that no file defines (nosuchsub).
* Must be caught by ixant.sim.run: ngspice prints "Error: unknown subckt: x9 y z nosuchsub"
* and exits 1 (tests/3_extraction_sim/test_sim_garbled.py).
V1 a 0 PULSE(0 1.8 100p 50p 50p 500p 2n)
R1 a y 1k
C1 y 0 5f
X9 y z nosuchsub
.tran 1p 1n
.control
run
meas tran vy find v(y) at=0.5n
.endc
