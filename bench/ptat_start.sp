GIBRES ptat_start: PTAT current after a supply ramp of tramp
* ----------------------------------------------------------------------------
* ptat_start.sp  PTAT current after a supply ramp
* ----------------------------------------------------------------------------
* The voltage across R_T is I_PTAT R_T, and R_T is fixed within a run, so its
* settling is that of I_PTAT.
.include bench/lib/chip.spice

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0  dc {vdd}  pwl(0 0 {tramp} {vdd})
vdrp    drive_p  0  dc 0.8
vdrn    drive_n  0  dc 0.8
vpd     pd       0  dc 0

* ---- device under test ---------------------------------------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd gibres

.save v(vdd) v(xdut.xcore.xptat.rt) v(outp) v(outn) i(v.xio.vmonp) v(xio.code) v(trim_temp) v(trim_vdd) v(inp) v(inn) v(vcm)
.tran 10u {tramp + 6m}
.control
set wr_singlescale
set wr_vecnames

* live point at full supply, solved apart from the ramp
op
let live = v(xdut.xcore.xptat.rt)
wrdata ptat_live.txt live

run
let value = v(xdut.xcore.xptat.rt)
wrdata ptat_record.txt value
.endc
.end
