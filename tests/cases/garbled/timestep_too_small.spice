* DELIBERATE TEST BUG: a switch driven by its own node with no hysteresis chatters once the
* supply ramps through its threshold; the control section ends with `quit`.
* Must be caught by ixant.sim.run: ngspice prints "doAnalyses: TRAN:  Timestep too small;
* ..." and "run simulation(s) aborted", measures what it has, and (because of the quit) exits 0
* (tests/3_extraction_sim/test_sim_garbled.py).
V1 vdd 0 PWL(0 0 0.2n 0 0.3n 1.8)
R1 vdd x 1k
C1 x 0 1f
S1 x 0 x 0 sw1
.model sw1 sw vt=0.9 vh=0 ron=1 roff=1e12
.tran 1p 1n
.control
run
meas tran vx find v(x) at=0.1n
quit
.endc
