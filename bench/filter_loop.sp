GIBRES filter_loop: differential and common-mode loop phase margins
* ----------------------------------------------------------------------------
* filter_loop.sp  Probes at the amplifier outputs and CMFB pair
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0  dc {vdd}
vdrp    drive_p  0  dc 0.8
vdrn    drive_n  0  dc 0.8
vpd     pd       0  dc 0

* ---- device under test, filter loops at their probes --------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd
+       well well mb mb oap oan cmo cmi inp inn gibres_core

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

* Each injection run goes to its own file, because plot names shift with
* the analyses that ran before.

* differential loop, half-circuit quantities
alter @vpp[acmag] = 1
alter @vpn[acmag] = 1
ac dec 40 1 100meg
let probe_v = (v(oap) - v(oan))/2
let probe_i = (i(vpn) - i(vpp))/2
wrdata loop_dm_voltage.txt probe_v probe_i
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 1
alter @ipn[acmag] = 1
ac dec 40 1 100meg
let probe_v = (v(oap) - v(oan))/2
let probe_i = (i(vpn) - i(vpp))/2
wrdata loop_dm_current.txt probe_v probe_i
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0

* common-mode loop
alter @vpcm[acmag] = 1
ac dec 40 1 100meg
let probe_v = v(cmo)
let probe_i = -i(vpcm)
wrdata loop_cm_voltage.txt probe_v probe_i
alter @vpcm[acmag] = 0
alter @ipcm[acmag] = 1
ac dec 40 1 100meg
let probe_v = v(cmo)
let probe_i = -i(vpcm)
wrdata loop_cm_current.txt probe_v probe_i
.endc
.end
