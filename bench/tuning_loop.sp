GIBRES tuning_loop: phase margins of the well loop and the B loop
* ----------------------------------------------------------------------------
* tuning_loop.sp  Double-injection probes at the two tuning-loop port pairs
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0  dc {vdd}
vdrp    drive_p  0  dc 0.8
vdrn    drive_n  0  dc 0.8
vpd     pd       0  dc 0

* ---- device under test, tuning loops at their probes --------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd
+       wo well bo mb outp outn cmi cmi inp inn gibres_core

* ---- probes: voltage from driver to load, current into the driver -------
vpwell  well  wo  dc 0  ac 0
ipwell  0     wo  dc 0  ac 0
vpb     mb    bo  dc 0  ac 0
ipb     0     bo  dc 0  ac 0

.control
set wr_singlescale
set wr_vecnames
op

* Each injection run goes to its own file, because plot names shift with
* the analyses that ran before.

* well loop
alter @vpwell[acmag] = 1
ac dec 40 0.1 10meg
let probe_v = v(wo)
let probe_i = -i(vpwell)
wrdata loop_well_voltage.txt probe_v probe_i
alter @vpwell[acmag] = 0
alter @ipwell[acmag] = 1
ac dec 40 0.1 10meg
let probe_v = v(wo)
let probe_i = -i(vpwell)
wrdata loop_well_current.txt probe_v probe_i
alter @ipwell[acmag] = 0

* B loop
alter @vpb[acmag] = 1
ac dec 40 0.1 10meg
let probe_v = v(bo)
let probe_i = -i(vpb)
wrdata loop_b_voltage.txt probe_v probe_i
alter @vpb[acmag] = 0
alter @ipb[acmag] = 1
ac dec 40 0.1 10meg
let probe_v = v(bo)
let probe_i = -i(vpb)
wrdata loop_b_current.txt probe_v probe_i
.endc
.end
