GIBRES idd: idle supply current after a supply ramp
* ----------------------------------------------------------------------------
* idd.sp  Idle supply current from a transient
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0  pwl(0 0 100u {vdd})
vdrp    drive_p  0  dc 0.8  pwl(0 0 100u 0.8)
vdrn    drive_n  0  dc 0.8  pwl(0 0 100u 0.8)
vpd     pd       0  dc 0

* ---- device under test ---------------------------------------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd gibres

.save i(vsup) v(outp) v(outn) i(v.xio.vmonp) v(xio.code) v(trim_temp) v(trim_vdd) v(inp) v(inn) v(vcm)
.control
tran 10u 10m
meas tran supply_avg avg i(vsup) from=8m to=10m
let idd_ua = -1e6*supply_avg
echo "idd_ua = $&idd_ua"
.endc
.end
