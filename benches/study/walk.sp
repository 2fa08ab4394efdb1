* REAXT timed walk of ${cell} at ${corner}
.lib cornerMOSlv.lib ${model}
.include sg13g2_stdcell.spice
.include "${netlist}"
.temp ${temperature}
.option ${options}

* supplies of the cell, the drivers and the loads
VDD vdd 0 ${supply}
VDDB vddb 0 ${supply}
VDDL vddl 0 ${supply}

* ideal input sources
VX xs 0 PWL(
${x_source} )
VY ys 0 PWL(
${y_source} )
VCIN cins 0 PWL(
${cin_source} )

* drivers, each reaching its pin through a 0 V source
XBX xd xs vddb 0 sg13g2_buf_1
VPX xd x 0
XBY yd ys vddb 0 sg13g2_buf_1
VPY yd y 0
XBCIN cind cins vddb 0 sg13g2_buf_1
VPCIN cind cin 0

* cell under test
${instance}

* four inverter loads on each output
${loads}

.control
${transient}
${measures}
.endc
.end
