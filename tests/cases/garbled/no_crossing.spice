* DELIBERATE TEST BUG (for the measure gate, not the run): the target level 5 V is above the
* 1.8 V supply, so the delay `d` never happens.  sim.run must return (ngspice prints "Error:
* measure  d  trig(TARG) : out of interval", a measure without a value, not a failed run);
* ixant.sim.measured must then fail naming d (tests/3_extraction_sim/test_sim_garbled.py).
V1 a 0 PULSE(0 1.8 100p 50p 50p 500p 2n)
R1 a y 1k
C1 y 0 5f
.tran 1p 1n
.control
run
meas tran vy find v(y) at=0.5n
meas tran d trig v(a) val=0.9 rise=1 targ v(y) val=5 rise=1
.endc
