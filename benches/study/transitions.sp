* REAXT study bench of ${cell} at ${corner}, each vector held ${held}
.lib cornerMOSlv.lib ${model}
.include sg13g2_stdcell.spice
${includes}
.temp ${temperature}
.option ${options}

* supplies of the cell, the drivers, the unloaded drivers and the loads
VDD vdd 0 ${supply}
VDDB vddb 0 ${supply}
VDDU vddu 0 ${supply}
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

* the same drivers unloaded, on the same transitions
XUX xu xs vddu 0 sg13g2_buf_1
XUY yu ys vddu 0 sg13g2_buf_1
XUCIN cinu cins vddu 0 sg13g2_buf_1

* cell under test
${instance}

* restoring stages and kit inverter loads
${loads}

.control
${transient}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ${waveform} ${vectors}
.endc
.end
