GIBRES startup: slave and monitor resistance after a 100 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp  Tuned resistance after a supply ramp
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* ---- supply and drive ----------------------------------------------------
* The drives ramp to vcm +/- 2.5 mV, so the in-situ R1 can be read while the
* chip settles. The trim search runs on the dc values, at vcm.
vsup    vdd      0      dc {vdd}  pwl(0 0 100u {vdd})
vdrp    drive_p  0      dc 0.8  pwl(0 0 100u 0.8025)
vdrn    drive_n  0      dc 0.8  pwl(0 0 100u 0.7975)
vpd     pd       0      dc 0

* ---- device under test, input sense through its own ammeters ---------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd
+       well well mb mb outp outn cmi cmi sip sin gibres_core
vsip    inp      sip    dc 0
vsin    inn      sin    dc 0

.save v(vdd) v(xdut.xp) v(xdut.xn) v(outp) v(outn) i(vdrp) i(vdrn) i(vsip) i(vsin) i(v.xio.vmonp) v(xio.code) v(trim_temp) v(trim_vdd) v(inp) v(inn) v(vcm)
.control
set wr_singlescale
set wr_vecnames

* live points solved apart from the ramp: in-situ R1, and the monitor at
* vcm +/- 5 mV
alter vdrp dc = 0.8025
alter vdrn dc = 0.7975
alter v.xio.vmonp dc = 5m
alter v.xio.vmonn dc = -5m
op
let live = ((v(inp) - v(xdut.xp)) - (v(inn) - v(xdut.xn)))/((i(vdrn) - i(vdrp)) - (i(vsip) - i(vsin)))
wrdata startup_slave_live.txt live
let live = 0.01/abs(i(v.xio.vmonp))
wrdata startup_live.txt live

* The small offsets keep each resistance finite while the supply is off.
tran 10u 8m
let value = ((v(inp) - v(xdut.xp)) - (v(inn) - v(xdut.xn)))/((i(vdrn) - i(vdrp)) - (i(vsip) - i(vsin)) + 1e-18)
wrdata startup_slave.txt value
let value = 0.01/(abs(i(v.xio.vmonp)) + 1e-18)
wrdata startup_monitor.txt value
.endc
.end
