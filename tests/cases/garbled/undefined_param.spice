* DELIBERATE TEST BUG: a capacitor whose value is a parameter no .param defines.
* Must be caught by ixant.sim.run: ngspice prints "Undefined parameter [nosuchparam]",
* "ERROR: fatal error in ngspice" and exits 1 (tests/3_extraction_sim/test_sim_garbled.py).
V1 a 0 PULSE(0 1.8 100p 50p 50p 500p 2n)
R1 a y 1k
C1 y 0 {nosuchparam}
.tran 1p 1n
.control
run
meas tran vy find v(y) at=0.5n
.endc
