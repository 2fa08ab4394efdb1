* supply bench of the cells with no logic
.param ramp = 1n
.param settle = 20n

* a ramped supply for the capacitance and a steady one for the leakage of each cell
vr_tap r_tap 0 pwl(0 0 {ramp} {vdd})
xr_tap r_tap 0 reaxt_tap_1
vd_tap d_tap 0 {vdd}
xd_tap d_tap 0 reaxt_tap_1
vr_fill_1 r_fill_1 0 pwl(0 0 {ramp} {vdd})
xr_fill_1 r_fill_1 0 reaxt_fill_1
vd_fill_1 d_fill_1 0 {vdd}
xd_fill_1 d_fill_1 0 reaxt_fill_1
vr_fill_2 r_fill_2 0 pwl(0 0 {ramp} {vdd})
xr_fill_2 r_fill_2 0 reaxt_fill_2
vd_fill_2 d_fill_2 0 {vdd}
xd_fill_2 d_fill_2 0 reaxt_fill_2
vr_fill_4 r_fill_4 0 pwl(0 0 {ramp} {vdd})
xr_fill_4 r_fill_4 0 reaxt_fill_4
vd_fill_4 d_fill_4 0 {vdd}
xd_fill_4 d_fill_4 0 reaxt_fill_4
vr_fill_8 r_fill_8 0 pwl(0 0 {ramp} {vdd})
xr_fill_8 r_fill_8 0 reaxt_fill_8
vd_fill_8 d_fill_8 0 {vdd}
xd_fill_8 d_fill_8 0 reaxt_fill_8

.tran 10p {settle}

* charge drawn while ramping
.meas tran q_tap integ i(vr_tap) from=0 to={settle}
.meas tran q_fill_1 integ i(vr_fill_1) from=0 to={settle}
.meas tran q_fill_2 integ i(vr_fill_2) from=0 to={settle}
.meas tran q_fill_4 integ i(vr_fill_4) from=0 to={settle}
.meas tran q_fill_8 integ i(vr_fill_8) from=0 to={settle}

* current at the operating point, where the transient starts
.meas tran i_tap find i(vd_tap) at=0
.meas tran i_fill_1 find i(vd_fill_1) at=0
.meas tran i_fill_2 find i(vd_fill_2) at=0
.meas tran i_fill_4 find i(vd_fill_4) at=0
.meas tran i_fill_8 find i(vd_fill_8) at=0

* supply capacitance in fF and leakage in pA
.meas tran tap_cap_fF param='-q_tap / vdd * 1e15'
.meas tran fill_1_cap_fF param='-q_fill_1 / vdd * 1e15'
.meas tran fill_2_cap_fF param='-q_fill_2 / vdd * 1e15'
.meas tran fill_4_cap_fF param='-q_fill_4 / vdd * 1e15'
.meas tran fill_8_cap_fF param='-q_fill_8 / vdd * 1e15'
.meas tran tap_leak_pA param='-i_tap * 1e12'
.meas tran fill_1_leak_pA param='-i_fill_1 * 1e12'
.meas tran fill_2_leak_pA param='-i_fill_2 * 1e12'
.meas tran fill_4_leak_pA param='-i_fill_4 * 1e12'
.meas tran fill_8_leak_pA param='-i_fill_8 * 1e12'
.end
