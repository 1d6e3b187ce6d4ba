* ----------------------------------------------------------------------------
* startup_record.spice  Slave and monitor resistance after a supply ramp
* ----------------------------------------------------------------------------
* The deck sets the record length in the control variable startup_stop
* before this file. The drives ramp to vcm +/- 2.5 mV, so the in-situ R1
* can be read while the chip settles. Each slave is read as well at its own
* gate, well and mean level, because R2 and R3 carry no DC current that
* tells them apart. The final value of each record is its live point, the
* operating point of the same deck at full supply.
.include slave_probe.spice

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0      dc {vdd}  pwl(0 0 100u {vdd})
vdrp    drive_p  0      dc 0.8  pwl(0 0 100u 0.8025)
vdrn    drive_n  0      dc 0.8  pwl(0 0 100u 0.7975)
vpd     pd       0      dc 0

* ---- device under test, input sense through its own ammeters ---------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd
+       well well mb mb outp outn cmi cmi sip sin gibres_core
vsip    inp      sip    dc 0
vsin    inn      sin    dc 0

* ---- slave copies ----------------------------------------------------------
xs1p    inp      xdut.xp   xdut.g1p  well  gibres_slave_probe
xs2p    xdut.xp  outn      xdut.g2p  well  gibres_slave_probe
xs3p    xdut.xp  xdut.vip  xdut.g3p  well  gibres_slave_probe
xs1n    inn      xdut.xn   xdut.g1n  well  gibres_slave_probe
xs2n    xdut.xn  outp      xdut.g2n  well  gibres_slave_probe
xs3n    xdut.xn  xdut.vin  xdut.g3n  well  gibres_slave_probe

.save v(vdd) v(xdut.xp) v(xdut.xn) v(outp) v(outn) i(vdrp) i(vdrn) i(vsip) i(vsin) i(v.xio.vmonp) v(xio.code) v(trim_temp) v(trim_vdd) v(inp) v(inn) v(vcm)
.save i(v.xs1p.vmeas) i(v.xs2p.vmeas) i(v.xs3p.vmeas) i(v.xs1n.vmeas) i(v.xs2n.vmeas) i(v.xs3n.vmeas)
.control
set wr_singlescale
set wr_vecnames

* live points at full supply: in-situ R1, each slave copy, and the monitor
* at vcm +/- 5 mV
alter vdrp dc = 0.8025
alter vdrn dc = 0.7975
alter v.xio.vmonp dc = 5m
alter v.xio.vmonn dc = -5m
op
let live = ((v(inp) - v(xdut.xp)) - (v(inn) - v(xdut.xn)))/((i(vdrn) - i(vdrp)) - (i(vsip) - i(vsin)))
wrdata startup_r1_live.txt live
foreach slave s1p s2p s3p s1n s2n s3n
  let live = 2.5m/abs(i(v.x{$slave}.vmeas))
  wrdata startup_{$slave}_live.txt live
end
let live = 0.01/abs(i(v.xio.vmonp))
wrdata startup_monitor_live.txt live

* The small offsets keep each resistance finite while the supply is off.
tran 10u $startup_stop
let value = ((v(inp) - v(xdut.xp)) - (v(inn) - v(xdut.xn)))/((i(vdrn) - i(vdrp)) - (i(vsip) - i(vsin)) + 1e-18)
wrdata startup_r1.txt value
foreach slave s1p s2p s3p s1n s2n s3n
  let value = 2.5m/(abs(i(v.x{$slave}.vmeas)) + 1e-18)
  wrdata startup_{$slave}.txt value
end
let value = 0.01/(abs(i(v.xio.vmonp)) + 1e-18)
wrdata startup_monitor.txt value
.endc
