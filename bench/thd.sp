GIBRES thd: THD at 200 Hz, amplitude peak differential
* ----------------------------------------------------------------------------
* thd.sp  Output spectrum over four settled periods
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

.param amplitude=20m

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0  dc {vdd}
vdrp    drive_p  0  dc 0.8  sin(0.8 { amplitude/2} 200)
vdrn    drive_n  0  dc 0.8  sin(0.8 {-amplitude/2} 200)
vpd     pd       0  dc 0

* ---- device under test ---------------------------------------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd gibres

.save v(outp) v(outn) i(v.xio.vmonp) v(xio.code) v(trim_temp) v(trim_vdd) v(inp) v(inn) v(vcm)
.control
set wr_singlescale
set wr_vecnames
set specwindow=none

* Two periods let the filter settle from the operating point, then four
* periods make exact 50 Hz bins for spec.
tran 5u 30m 10m 20u
let outd = v(outp) - v(outn)
linearize outd
spec 50 4000 50 outd
let magnitude = mag(outd)
wrdata thd_spectrum.txt magnitude
.endc
.end
