GIBRES powerdown: supply and input current in power-down, then wake-up
* ----------------------------------------------------------------------------
* powerdown.sp  Power-down currents and wake-up of the tuned resistance
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* ---- supply, drive and power-down ----------------------------------------
* The filter runs from a supply ramp, pd is high from 5 ms to 16 ms so that
* every held node settles, and the monitor is read for 12 ms after wake-up.
vsup    vdd      0      dc {vdd}  pwl(0 0 100u {vdd})
vdrp    drive_p  0      dc 0.8  pwl(0 0 100u 0.8)
vdrn    drive_n  0      dc 0.8  pwl(0 0 100u 0.8)
vpd     pd       0      dc 0    pwl(0 0 5m 0 5.01m {vdd} 16m {vdd} 16.01m 0)

* ---- device under test ---------------------------------------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd gibres

.save i(vsup) i(vdrp) i(vdrn) v(outp) v(outn) v(vdd) i(v.xio.vmonp) v(xio.code) v(trim_temp) v(trim_vdd) v(inp) v(inn) v(vcm)
.control
set wr_singlescale
set wr_vecnames

* monitor at vcm +/- 5 mV, live point solved with pd low
alter v.xio.vmonp dc = 5m
alter v.xio.vmonn dc = -5m
op
let live = 0.01/abs(i(v.xio.vmonp))
wrdata powerdown_live.txt live

tran 10u 28m

* currents over the last 2 ms of power-down, 9 ms after pd rises
meas tran supply_pd avg i(vsup) from=14m to=16m
meas tran input_p_pd avg i(vdrp) from=14m to=16m
meas tran input_n_pd avg i(vdrn) from=14m to=16m
meas tran out_p_pd avg v(outp) from=14m to=16m
meas tran out_n_pd avg v(outn) from=14m to=16m
let idd_pd_na = 1e9*abs(supply_pd)
let iin_p_pa = 1e12*abs(input_p_pd)
let iin_n_pa = 1e12*abs(input_n_pd)
let out_pd_v = (out_p_pd + out_n_pd)/2
echo "idd_pd_na = $&idd_pd_na"
echo "iin_pd_pa = $&iin_p_pa"
echo "iin_pd_pa = $&iin_n_pa"
echo "out_pd_v = $&out_pd_v"

* The small offset keeps the resistance finite while the chip is off.
let value = 0.01/(abs(i(v.xio.vmonp)) + 1e-18)
wrdata powerdown_monitor.txt value
.endc
.end
