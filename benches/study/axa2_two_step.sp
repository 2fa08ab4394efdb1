* REAXT AXA2 extracted, alone through 101, 010 and 110 with its restoring stages, at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include "${netlist}"
.include "${restorer}"
.temp 25

* supplies of the cell, the drivers and the loads
VDD vdd 0 1.2
VDDB vddb 0 1.2
VDDL vddl 0 1.2

* inputs X Y Cin: 101 from the operating point, 010 at 1 us, 110 at 2 us
VX xs 0 PWL(0 1.2 1u 1.2 1.00002u 0 2u 0 2.00002u 1.2)
VY ys 0 PWL(0 0 1u 0 1.00002u 1.2)
VCIN cins 0 PWL(0 1.2 1u 1.2 1.00002u 0)

* kit buffers as drivers
XBX x xs vddb 0 sg13g2_buf_1
XBY y ys vddb 0 sg13g2_buf_1
XBCIN cin cins vddb 0 sg13g2_buf_1

XDUT x y cin sum cout vdd 0 reaxt_axa2_1

* a restoring stage and four inverter loads on each output
XRS sum sumr vddl 0 reaxt_rinv_1
XLS1 sl1 sumr vddl 0 sg13g2_inv_1
XLS2 sl2 sumr vddl 0 sg13g2_inv_1
XLS3 sl3 sumr vddl 0 sg13g2_inv_1
XLS4 sl4 sumr vddl 0 sg13g2_inv_1
XRC cout coutr vddl 0 reaxt_rinv_1
XLC1 cl1 coutr vddl 0 sg13g2_inv_1
XLC2 cl2 coutr vddl 0 sg13g2_inv_1
XLC3 cl3 coutr vddl 0 sg13g2_inv_1
XLC4 cl4 coutr vddl 0 sg13g2_inv_1

.control
stop after 200000
tran 0.25n 3.05u
meas tran sum_end find v(sum) at=3u
meas tran sumr_end find v(sumr) at=3u
meas tran cout_end find v(cout) at=3u
meas tran coutr_end find v(coutr) at=3u
.endc
.end
