GIBRES cm_offset: output common-mode offset of the filter op-amp alone
* ----------------------------------------------------------------------------
* cm_offset.sp  gibres_fdamp on an ideal bias, common mode sensed ideally
* ----------------------------------------------------------------------------
* Each input sits halfway between vcm and the opposite output, as x does in
* the filter at DC, so the input common mode follows the output's.
.param vcm_v=0.8

vsup    vdd     0       dc {vdd}
vpd     pd      0       dc 0
vref    vref    0       dc {vcm_v}
iifd    vdd     ifd     dc 100n

xfd     vdd 0 vip vin outp outn vref vcms ifd cm cm pd                gibres_fdamp
bcms    vcms    0       v = (v(outp) + v(outn))/2

rfbp    outn    vip     1g
rinp    vref    vip     1g
rfbn    outp    vin     1g
rinn    vref    vin     1g

.control
op
let out_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vref))
let out_dm_mv = 1000*(v(outp) - v(outn))
echo "out_cm_mv = $&out_cm_mv"
echo "out_dm_mv = $&out_dm_mv"
.endc
.end
