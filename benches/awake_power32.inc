* Awake start for a transient from initial conditions ('uic'): the sequencer's release ramps,
* with the inner plates of their capacitors, and every switched rail at the supply, every other
* node at 0 V and RST_N low for the first 40% of the first cycle. From 0 V the ramps would start a
* wake and hold the internal reset for tens of nanoseconds. An operating point is not taken,
* because with the headers and their decoupling it fell through gmin and source stepping at ss.
.ic v(xsleep.ramps)={vdd} v(xsleep.rampr)={vdd} v(xsleep.xsc.1)={vdd} v(xsleep.xrc.1)={vdd}
+ v(vddl)={vdd} v(xbanks.vddo)={vdd} v(xbanks.xbank0.vddr)={vdd} v(xbanks.xbank0.vddw)={vdd}
+ v(xbanks.xbank1.vddr)={vdd} v(xbanks.xbank1.vddw)={vdd}
