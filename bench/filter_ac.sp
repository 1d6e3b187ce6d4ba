GIBRES filter_ac: differential -3 dB corner
* ----------------------------------------------------------------------------
* filter_ac.sp  Differential frequency response and -3 dB corner
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0  dc {vdd}
vdrp    drive_p  0  dc 0.8  ac 0.5
vdrn    drive_n  0  dc 0.8  ac 0.5 180
vpd     pd       0  dc 0

* ---- device under test ---------------------------------------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd gibres

.control
op
let well_v = v(xdut.well)
let vg_v = v(xdut.xcore.vg)
let cm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "well_v = $&well_v"
echo "vg_v = $&vg_v"
echo "out_cm_error_mv = $&cm_error_mv"

ac dec 100 10 20k
let gain_db = db(v(outp) - v(outn))
let passband_db = gain_db[0]
let relative_db = gain_db - passband_db
meas ac fc_hz when relative_db=-3.0103 fall=1
echo "passband_db = $&passband_db"
let fc_vcm = fc_hz
set fc_vcm = "$&fc_vcm"

* ---- input common mode 50 mV either side, code kept ------------------------
* The well must move about four times any common-mode shift of the master,
* so its headroom sets the input common-mode range.
foreach level 0.75 0.85
  alter vdrp dc = $level
  alter vdrn dc = $level
  op
  let headroom_mv = 1000*min(v(xdut.well), {vdd} - v(xdut.well))
  echo "well_headroom_cm_mv = $&headroom_mv"
  ac dec 100 10 20k
  let shifted_db = db(v(outp) - v(outn))
  let shifted_relative_db = shifted_db - shifted_db[0]
  meas ac fc_shifted when shifted_relative_db=-3.0103 fall=1
  let fc_change_pct = 100*(fc_shifted/$fc_vcm - 1)
  echo "fc_input_cm_pct = $&fc_change_pct"
end
alter vdrp dc = 0.8
alter vdrn dc = 0.8
.endc
.end
