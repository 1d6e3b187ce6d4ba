GIBRES startup: monitor resistance after a 100 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp
* Tuned resistance from a supply ramp, against the live point
* ----------------------------------------------------------------------------
.include ip/gibres.spice
.include ip/gibres_core.spice
.include ip/gibres_tune.spice
.include bench/lib/fixture.spice
.param code=8

* ---- supply, drive and monitor -------------------------------------------
vsup    vdd      0      dc {vdd}  pwl(0 0 100u {vdd})
vdrp    drive_p  0      dc 0.8
vdrn    drive_n  0      dc 0.8
vmonp   mon_p    vcm    dc  5m
vmonn   mon_n    vcm    dc -5m

* ---- device under test ---------------------------------------------------
xio     vdd inp inn outp outn vcm trim3 trim2 trim1 trim0 drive_p drive_n gibres_fixture
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n gibres

.save v(vdd) i(vmonp)
.control
set wr_singlescale
set wr_vecnames

* live point at full supply, solved apart from the ramp
op
let live = 0.01/abs(i(vmonp))
wrdata startup_live.txt live

* The small offset keeps the resistance finite while the supply is off.
tran 10u 8m
let value = 0.01/(abs(i(vmonp)) + 1e-18)
wrdata startup_monitor.txt value
.endc
.end
