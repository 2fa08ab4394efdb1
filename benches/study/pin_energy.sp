* REAXT pin energy of a kit buffer driving 5 fF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* supplies of the loaded and the unloaded buffer
VDDL vddl 0 1.2
VDDU vddu 0 1.2

* one rising and one falling input edge
VIN in 0 PWL(0 0 1n 0 1.02n 1.2 11n 1.2 11.02n 0)

* loaded buffer, reaching its pin through a 0 V source
XBL outl in vddl 0 sg13g2_buf_1
VPIN outl pin 0
CPIN pin 0 5f

* the same buffer unloaded
XBU outu in vddu 0 sg13g2_buf_1

.control
stop after 200000
tran 1p 21n
let pin_power = v(pin) * i(vpin)
let loaded_power = -v(vddl) * i(vddl)
let unloaded_power = -v(vddu) * i(vddu)
meas tran pin_rise integ pin_power from=0.5n to=10.5n
meas tran pin_fall integ pin_power from=10.5n to=20.5n
meas tran supply_loaded integ loaded_power from=0 to=21n
meas tran supply_unloaded integ unloaded_power from=0 to=21n
.endc
.end
