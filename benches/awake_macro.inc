* Awake start for a transient from initial conditions ('uic'): the sequencer's release ramps,
* with the inner plates of their capacitors, and every switched rail at the supply, every other
* node at 0 V and RST_N low for the first 40% of the first cycle. From 0 V the ramps would start a
* wake and hold the internal reset for tens of nanoseconds. An operating point is not taken,
* because with the headers and their decoupling it fell through gmin and source stepping at ss.
.ic v(xdut.xsleep.ramps)={vdd} v(xdut.xsleep.rampr)={vdd} v(xdut.xsleep.xsc.1)={vdd}
+ v(xdut.xsleep.xrc.1)={vdd} v(xdut.vddl)={vdd} v(xdut.xcore.vddr)={vdd}
+ v(xdut.xcore.vddw)={vdd}
