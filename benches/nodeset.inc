* live-state guess for operating points, from the supply parameter vdd
* Each op starts with "optran 1 0 0 0.1u 100u 10u": Newton from this guess
* (with itl1=500, because mismatch samples at tt took 106 to 188 iterations),
* and where that fails, the end of a 10 us supply ramp. Gmin and source
* stepping are off because on the extracted netlist they stopped on a dead
* equilibrium (slow, 1.1 V, -20 C) or on a point that was no equilibrium at
* all (VREF 1.8 mV low at tt). After a ramp, ngspice 45 leaves the sources
* at zero for the next analysis, so a deck resets and repeats optran before
* each further analysis, and alters its sources after the reset.
.nodeset v(xdut.g)={vdd-0.635} v(xdut.a)=0.70 v(xdut.x)=0.3 v(xdut.z)=0.3 v(xdut.y)=0.22
+ v(xdut.q)=0.70 v(xdut.p)=0.46 v(xdut.cg)=0.68 v(xdut.nb)=0.35 v(xdut.pb)={vdd-0.57}
+ v(xdut.xea.o1)=0.39 v(xdut.xba.d1)={vdd-0.39} v(xdut.xsu.s)={vdd-0.06} v(xdut.xsu.h)=0
