* the zero-current state is also a solution, so the operating point is seeded near the running one.
* the drawn int_ota's bias and the common mode are seeded as well, since without them ff fell into that state
.nodeset v(xdut.v1)=0.45 v(xdut.v2)=0.45 v(vref)=0.45 v(vs)=0.065 v(xdut.vgp)={vdd-1.09} v(xdut.iamp)={vdd-1.02} v(xdut.iota)={vdd-1.08} v(xdut.xfe.ikick)=0.49 v(xdut.xfe.tail)=0.127 v(xdut.xfe.n1)={vdd-1.14} v(xdut.xfe.d1)={vdd-1.13} v(xdut.xfe.xamp.outs)=0.09 v(xdut.xfe.xcore.nbias)=0.7 v(xdut.xfe.xcore.en)=0 v(xdut.xfe.xcore.armed)=0 v(xdut.xota.vbn)=0.6 v(vcm)={vdd/2}
