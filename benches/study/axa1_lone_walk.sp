* REAXT AXA1 extracted, alone through 111, 010, 010, 011 and 010, each held 20 ns, at tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include "${netlist}"
.temp 25
.option klu method=gear reltol=1e-5

* supplies of the cell, the drivers and the loads
VDD vdd 0 1.2
VDDB vddb 0 1.2
VDDL vddl 0 1.2

* inputs X Y Cin: 111 from the operating point, then 010 at 20 ns, 011 at 60 ns and 010 at 80 ns
VX xs 0 PWL(0 1.2 20n 1.2 20.02n 0)
VY ys 0 1.2
VCIN cins 0 PWL(0 1.2 20n 1.2 20.02n 0 60n 0 60.02n 1.2 80n 1.2 80.02n 0)

* kit buffers as drivers, each reaching its pin through a 0 V source
XBX xd xs vddb 0 sg13g2_buf_1
VPX xd x 0
XBY yd ys vddb 0 sg13g2_buf_1
VPY yd y 0
XBCIN cind cins vddb 0 sg13g2_buf_1
VPCIN cind cin 0

XDUT x y cin cout vdd 0 reaxt_axa1_1

* four inverter loads on Sum, the Cin net, and on Cout
XLS1 sl1 cin vddl 0 sg13g2_inv_1
XLS2 sl2 cin vddl 0 sg13g2_inv_1
XLS3 sl3 cin vddl 0 sg13g2_inv_1
XLS4 sl4 cin vddl 0 sg13g2_inv_1
XLC1 cl1 cout vddl 0 sg13g2_inv_1
XLC2 cl2 cout vddl 0 sg13g2_inv_1
XLC3 cl3 cout vddl 0 sg13g2_inv_1
XLC4 cl4 cout vddl 0 sg13g2_inv_1

.control
stop after 400000
tran 10p 100n 0 0.2n
meas tran fall_delay trig v(cin) val=0.6 td=60n rise=1 targ v(cout) val=0.6 td=60n fall=1
meas tran rise_delay trig v(cin) val=0.6 td=80n fall=1 targ v(cout) val=0.6 td=80n rise=1
.endc
.end
