* live-state guess for operating points, from the supply parameter vdd
.nodeset v(xdut.g)={vdd-0.635} v(xdut.a)=0.70 v(xdut.x)=0.3 v(xdut.z)=0.3 v(xdut.y)=0.22
+ v(xdut.q)=0.70 v(xdut.p)=0.46 v(xdut.cg)=0.68 v(xdut.nb)=0.35 v(xdut.pb)={vdd-0.57}
+ v(xdut.xea.o1)=0.39 v(xdut.xba.d1)={vdd-0.39} v(xdut.xsu.s)={vdd-0.06} v(xdut.xsu.h)=0
