GIBRES cm_step: output common mode after a 5 mV input common-mode step
* ----------------------------------------------------------------------------
* cm_step.sp  Input common-mode step, output common mode overshoot
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* ---- supply and drive ----------------------------------------------------
* Both drives step by 5 mV at 2 ms, once the operating point has settled.
vsup    vdd      0  dc {vdd}
vdrp    drive_p  0  dc 0.8  pwl(0 0.8 2m 0.8 2.02m 0.805)
vdrn    drive_n  0  dc 0.8  pwl(0 0.8 2m 0.8 2.02m 0.805)
vpd     pd       0  dc 0

* ---- device under test ---------------------------------------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd gibres

.save v(outp) v(outn) i(v.xio.vmonp) v(xio.code) v(trim_temp) v(trim_vdd) v(inp) v(inn) v(vcm)
.control
tran 10u 8m
let out_shift = 1000*((v(outp) + v(outn))/2 - 0.8)
meas tran before avg out_shift from=1.5m to=2m
meas tran after avg out_shift from=7m to=8m
meas tran peak max out_shift from=2m to=8m
let step_mv = after - before
let cm_overshoot_pct = 100*(peak - after)/5
echo "cm_step_mv = $&step_mv"
echo "cm_overshoot_pct = $&cm_overshoot_pct"
.endc
.end
