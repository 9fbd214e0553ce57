* DELIBERATE TEST BUG: a resistor card with one node and no value (R2 y).
* Must be caught by ixant.sim.run: ngspice prints "Warning: 'r2 y' is not a valid resistor
* instance line, ignored!", runs the rest and exits 0 (tests/3_extraction_sim/test_sim_garbled.py).
V1 a 0 PULSE(0 1.8 100p 50p 50p 500p 2n)
R1 a y 1k
C1 y 0 5f
R2 y
.tran 1p 1n
.control
run
meas tran vy find v(y) at=0.5n
.endc
