* run at tt, 1.2 V, 25 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=2 
.temp 25
.param vdd=1.2
.include "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include cells.spice
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
VHALF half 0 {vdd/2}
VX xs 0 PWL(0 0 1e-06 0 1.00002e-06 {vdd})
VY ys 0 PWL(0 {vdd} 2e-06 {vdd} 2.00002e-06 0 3e-06 0 3.00002e-06 {vdd} 5e-06 {vdd} 5.00002e-06 0)
VCIN cins 0 PWL(0 0 4e-06 0 4.00002e-06 {vdd} 5e-06 {vdd} 5.00002e-06 0)
XBX xd xs vddb 0 sg13g2_buf_1
VPX xd x 0
XBY yd ys vddb 0 sg13g2_buf_1
VPY yd y 0
XBCIN cind cins vddb 0 sg13g2_buf_1
VPCIN cind cin 0
XDUT x y cin sum cout vdd 0 reaxt_axa2_1
VSSUM sum sumr 0
XRSUM sumr sumy vddl 0 reaxt_rinv_1
XLSUM1 suml1 sumy vddl 0 sg13g2_inv_1
XLSUM2 suml2 sumy vddl 0 sg13g2_inv_1
XLSUM3 suml3 sumy vddl 0 sg13g2_inv_1
XLSUM4 suml4 sumy vddl 0 sg13g2_inv_1
VSCOUT cout coutr 0
XRCOUT coutr couty vddl 0 reaxt_rinv_1
XLCOUT1 coutl1 couty vddl 0 sg13g2_inv_1
XLCOUT2 coutl2 couty vddl 0 sg13g2_inv_1
XLCOUT3 coutl3 couty vddl 0 sg13g2_inv_1
XLCOUT4 coutl4 couty vddl 0 sg13g2_inv_1
.control
stop after 44004
dc VSSUM -1.2 1.2 0.002
meas dc trip_sum find v(sumr) when v(sumy)=v(half)
set trip_sum_volts = "$&trip_sum"
dc VSCOUT -1.2 1.2 0.002
meas dc trip_cout find v(coutr) when v(couty)=v(half)
set trip_cout_volts = "$&trip_cout"
tran 1e-09 6.001e-06
meas tran sum_01 find v(sumr) at=2e-06
meas tran sumy_01 find v(sumy) at=2e-06
meas tran cout_01 find v(coutr) at=2e-06
meas tran couty_01 find v(couty) at=2e-06
meas tran sum_02 find v(sumr) at=3e-06
meas tran sumy_02 find v(sumy) at=3e-06
meas tran cout_02 find v(coutr) at=3e-06
meas tran couty_02 find v(couty) at=3e-06
meas tran sum_03 find v(sumr) at=4e-06
meas tran sumy_03 find v(sumy) at=4e-06
meas tran cout_03 find v(coutr) at=4e-06
meas tran couty_03 find v(couty) at=4e-06
meas tran sum_04 find v(sumr) at=5e-06
meas tran sumy_04 find v(sumy) at=5e-06
meas tran cout_04 find v(coutr) at=5e-06
meas tran couty_04 find v(couty) at=5e-06
meas tran sum_05 find v(sumr) at=6e-06
meas tran sumy_05 find v(sumy) at=6e-06
meas tran cout_05 find v(coutr) at=6e-06
meas tran couty_05 find v(couty) at=6e-06
meas tran half_volts find v(half) at=1e-06
let high_margin = 10
let low_margin = 10
let wrong = 0
let margin = sum_01 - $trip_sum_volts
if margin < high_margin
let high_margin = margin
end
if sumy_01 > half_volts
let wrong = wrong + 1
end
let margin = cout_01 - $trip_cout_volts
if margin < high_margin
let high_margin = margin
end
if couty_01 > half_volts
let wrong = wrong + 1
end
let margin = $trip_sum_volts - sum_02
if margin < low_margin
let low_margin = margin
end
if sumy_02 < half_volts
let wrong = wrong + 1
end
let margin = $trip_cout_volts - cout_02
if margin < low_margin
let low_margin = margin
end
if couty_02 < half_volts
let wrong = wrong + 1
end
let margin = sum_03 - $trip_sum_volts
if margin < high_margin
let high_margin = margin
end
if sumy_03 > half_volts
let wrong = wrong + 1
end
let margin = cout_03 - $trip_cout_volts
if margin < high_margin
let high_margin = margin
end
if couty_03 > half_volts
let wrong = wrong + 1
end
let margin = sum_04 - $trip_sum_volts
if margin < high_margin
let high_margin = margin
end
if sumy_04 > half_volts
let wrong = wrong + 1
end
let margin = cout_04 - $trip_cout_volts
if margin < high_margin
let high_margin = margin
end
if couty_04 > half_volts
let wrong = wrong + 1
end
let margin = $trip_sum_volts - sum_05
if margin < low_margin
let low_margin = margin
end
if sumy_05 < half_volts
let wrong = wrong + 1
end
let margin = $trip_cout_volts - cout_05
if margin < low_margin
let low_margin = margin
end
if couty_05 < half_volts
let wrong = wrong + 1
end
let high_margin_millivolts = high_margin * 1000
let low_margin_millivolts = low_margin * 1000
echo "high_margin_millivolts = $&high_margin_millivolts"
echo "low_margin_millivolts = $&low_margin_millivolts"
if wrong > 0
echo "read_ok = 0"
else
echo "read_ok = 1"
end
.endc
.param vdd=1.2
.param signoff_spare0=0 signoff_spare1=0
.end
