* Divnotch bias starting values

* Nodes near their operating point: a plain value is volts above ground, and
* {vdd-V} is V volts below the supply. The reference gates are set by each bench.
.nodeset v(xdut.b1)=0.8 v(xdut.b1_coil)=0.8 v(xdut.lb_a)=0.8 v(xdut.xinput.bd1)=0.8 v(xdut.ibias1)=0.82
.nodeset v(xdut.e1)=0 v(xdut.e1_coil)=0 v(xdut.mirror2)=0.78 v(xdut.xsecond.b3)=0.77 v(xdut.xsecond.bd2)=0.77
.nodeset v(xdut.e3)=0 v(xdut.e3_coil)=0 v(xdut.xbuffer.er)=0.37 v(xdut.xbuffer.e5)=0.25
.nodeset v(xdut.xreference.core_sense)=0.12 v(xdut.iref)=0.36 v(xdut.xreference.startup_gate)=0
.nodeset v(xdut.xreference.startup_sense)=0 v(xdut.xreference.startup_kick)=0
.nodeset v(xdut.xinput.casc1)={vdd-0.8} v(xdut.b2)={vdd} v(xdut.cb1)={vdd} v(xdut.vl)={vdd-0.38}
.nodeset v(xdut.x)={vdd-0.38} v(xdut.j)={vdd-0.38} v(xdut.fb)={vdd-0.38} v(xdut.fb_coil)={vdd-0.38}
.nodeset v(xdut.xsecond.y)={vdd-0.77} v(xdut.b4)={vdd} v(xdut.cb2)={vdd} v(xdut.xsecond.snub)={vdd}
.nodeset v(xdut.z)={vdd-0.11} v(xdut.z_out)={vdd-0.11} v(xdut.vz)={vdd-0.11} v(xdut.ibias3)={vdd-0.23}
.nodeset v(xdut.xbuffer.br)={vdd-0.26} v(xdut.xbuffer.b5)={vdd-0.28} v(xdut.xbuffer.c5)={vdd-0.36}
.nodeset v(xdut.xdac.diode_source)={vdd-0.05}
