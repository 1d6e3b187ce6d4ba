GIBRES tuning_loop: phase margins of the well loop and the B loop
* ----------------------------------------------------------------------------
* tuning_loop.sp
* Double-injection probes at the two tuning-loop port pairs
* ----------------------------------------------------------------------------
.include ip/gibres_core.spice
.include ip/gibres_tune.spice
.include bench/lib/fixture.spice
.param code=8

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0  dc {vdd}
vdrp    drive_p  0  dc 0.8
vdrn    drive_n  0  dc 0.8

* ---- device under test, tuning loops at their probes --------------------
xio     vdd inp inn outp outn vcm trim3 trim2 trim1 trim0 drive_p drive_n gibres_fixture
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 vcm vcm
+       wo well bo mb outp outn cmi cmi gibres_core

* ---- probes: voltage from driver to load, current into the driver -------
vpwell  well  wo  dc 0  ac 0
ipwell  0     wo  dc 0  ac 0
vpb     mb    bo  dc 0  ac 0
ipb     0     bo  dc 0  ac 0

.control
set wr_singlescale
set wr_vecnames
op

* well loop
alter @vpwell[acmag] = 1
ac dec 40 0.1 10meg
let v1 = v(wo)
let i1 = -i(vpwell)
alter @vpwell[acmag] = 0
alter @ipwell[acmag] = 1
ac dec 40 0.1 10meg
let v2 = v(wo)
let i2 = -i(vpwell)
let v1 = ac1.v1
let i1 = ac1.i1
wrdata loop_well.txt v1 i1 v2 i2
alter @ipwell[acmag] = 0

* B loop
alter @vpb[acmag] = 1
ac dec 40 0.1 10meg
let v1 = v(bo)
let i1 = -i(vpb)
alter @vpb[acmag] = 0
alter @ipb[acmag] = 1
ac dec 40 0.1 10meg
let v2 = v(bo)
let i2 = -i(vpb)
let v1 = ac3.v1
let i1 = ac3.i1
wrdata loop_b.txt v1 i1 v2 i2
.endc
.end
