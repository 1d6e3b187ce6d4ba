GIBRES startup: monitor resistance after a 100 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp  Tuned resistance after a supply ramp
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0      dc {vdd}  pwl(0 0 100u {vdd})
vdrp    drive_p  0      dc 0.8  pwl(0 0 100u 0.8)
vdrn    drive_n  0      dc 0.8  pwl(0 0 100u 0.8)
vpd     pd       0      dc 0

* ---- device under test ---------------------------------------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd gibres

.save v(vdd) i(v.xio.vmonp) v(xio.code) v(trim_temp) v(trim_vdd) v(inp) v(inn) v(vcm)
.control
set wr_singlescale
set wr_vecnames

* monitor at vcm +/- 5 mV, live point solved apart from the ramp
alter v.xio.vmonp dc = 5m
alter v.xio.vmonn dc = -5m
op
let live = 0.01/abs(i(v.xio.vmonp))
wrdata startup_live.txt live

* The small offset keeps the resistance finite while the supply is off.
tran 10u 8m
let value = 0.01/(abs(i(v.xio.vmonp)) + 1e-18)
wrdata startup_monitor.txt value
.endc
.end
