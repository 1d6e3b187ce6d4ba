GIBRES filter_loop: differential and common-mode loop phase margins
* ----------------------------------------------------------------------------
* filter_loop.sp
* Double-injection probes at the amplifier outputs and the CMFB pair
* ----------------------------------------------------------------------------
.include ip/gibres_core.spice
.include ip/gibres_tune.spice
.include bench/lib/fixture.spice
.param code=8

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0  dc {vdd}
vdrp    drive_p  0  dc 0.8
vdrn    drive_n  0  dc 0.8

* ---- device under test, filter loops at their probes --------------------
xio     vdd inp inn outp outn vcm trim3 trim2 trim1 trim0 drive_p drive_n gibres_fixture
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 vcm vcm
+       well well mb mb oap oan cmo cmi gibres_core

* ---- probes: voltage from driver to load, current into the driver -------
* The two output probes are driven in antiphase for the differential loop.
vpp     outp  oap  dc 0  ac 0
ipp     0     oap  dc 0  ac 0
vpn     outn  oan  dc 0  ac 0 180
ipn     0     oan  dc 0  ac 0 180
vpcm    cmi   cmo  dc 0  ac 0
ipcm    0     cmo  dc 0  ac 0

.control
set wr_singlescale
set wr_vecnames
op

* differential loop, half-circuit quantities
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
ac dec 40 1 100meg
let v1 = (v(oap) - v(oan))/2
let i1 = (i(vpn) - i(vpp))/2
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
ac dec 40 1 100meg
let v2 = (v(oap) - v(oan))/2
let i2 = (i(vpn) - i(vpp))/2
let v1 = ac1.v1
let i1 = ac1.i1
wrdata loop_dm.txt v1 i1 v2 i2
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0

* common-mode loop
alter @vpcm[acmag] = 1
ac dec 40 1 100meg
let v1 = v(cmo)
let i1 = -i(vpcm)
alter @vpcm[acmag] = 0
alter @ipcm[acmag] = 1
ac dec 40 1 100meg
let v2 = v(cmo)
let i2 = -i(vpcm)
let v1 = ac3.v1
let i1 = ac3.i1
wrdata loop_cm.txt v1 i1 v2 i2
.endc
.end
