* DELIBERATE TEST BUG: a meas card cut short ("at=" without its time).
* Must be caught by ixant.sim.run: ngspice prints "Error: meas failed due to missing token
* in" and exits 0 (tests/3_extraction_sim/test_sim_garbled.py).
V1 a 0 PULSE(0 1.8 100p 50p 50p 500p 2n)
R1 a y 1k
C1 y 0 5f
.tran 1p 1n
.control
run
meas tran vy find v(y) at=
.endc
