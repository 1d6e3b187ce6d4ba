GIBRES array_spread: monitor and slaves against the master, array alone
* ----------------------------------------------------------------------------
* array_spread.sp  Master on ideal sources, monitor and R1 read at 2.5 mV
* ----------------------------------------------------------------------------
* The master carries the current and V_AB that the blocks give without
* mismatch at the typical corner, centred on vcm as in the chip. A servo
* sets the well, and the monitor and R1 of each side carry 2.5 mV about vcm,
* as in the in-situ read.
.param vcm_v=0.8 imaster_v=12.77n vab_v=30.76m vg_v=0.101

vsup    vdd     0       dc {vdd}
vcm     vcm     0       dc {vcm_v}
imaster 0       ma      dc {imaster_v}
vmb     mb      0       dc {vcm_v - vab_v/2}
bwell   well    0       v = {vcm_v} - 1e5*(v(ma) - v(mb) - {vab_v})
vvg     vg      0       dc {vg_v}
vhigh   high    0       dc {vcm_v + 1.25m}
vlow    low     0       dc {vcm_v - 1.25m}
vmon    high    mon     dc 0
vr1p    high    r1p     dc 0
vr1n    high    r1n     dc 0

xarray  well vg vg ma mb
+       r1p low  vcm vcm  vcm vcm
+       r1n low  vcm vcm  vcm vcm
+       vg vg vg vg vg vg
+       mon low 0                                                   gibres_array

.control
op
let monitor_mohm = 2.5m/abs(i(vmon))/1e6
let r1p_pct = 100*(abs(i(vmon))/abs(i(vr1p)) - 1)
let r1n_pct = 100*(abs(i(vmon))/abs(i(vr1n)) - 1)
let well_mv = 1000*(v(well) - v(vcm))
echo "monitor_mohm = $&monitor_mohm"
echo "slave_to_monitor_pct = $&r1p_pct"
echo "slave_n_to_monitor_pct = $&r1n_pct"
echo "well_mv = $&well_mv"
.endc
.end
