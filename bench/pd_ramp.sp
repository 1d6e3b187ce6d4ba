GIBRES pd_ramp: supply current after a supply ramp with pd high
* ----------------------------------------------------------------------------
* pd_ramp.sp  Supply ramp with pd high keeps the chip off
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* ---- supply, drive and power-down ----------------------------------------
* pd follows the supply ramp, as a pin tied high does. The trim search runs
* on the dc values, with pd low.
vsup    vdd      0  dc {vdd}  pwl(0 0 100u {vdd})
vdrp    drive_p  0  dc 0.8  pwl(0 0 100u 0.8)
vdrn    drive_n  0  dc 0.8  pwl(0 0 100u 0.8)
vpd     pd       0  dc 0    pwl(0 0 100u {vdd})

* ---- device under test ---------------------------------------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd gibres

.save i(vsup) v(outp) v(outn) i(v.xio.vmonp) v(xio.code) v(trim_temp) v(trim_vdd) v(inp) v(inn) v(vcm)
.control
tran 10u 3m
meas tran supply_off avg i(vsup) from=2m to=3m
let idd_off_na = 1e9*abs(supply_off)
echo "idd_off_na = $&idd_off_na"
.endc
.end
