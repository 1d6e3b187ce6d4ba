GIBRES oa_offset: offsets of the tuning op-amps alone
* ----------------------------------------------------------------------------
* oa_offset.sp  OA1 and OA2 as wired in gibres_tune, ideal reference
* ----------------------------------------------------------------------------
.include ip/gibres_tune.spice

.param vcm_v=0.8 imaster_v=12.77n

vsup    vdd     0       dc {vdd}
vcm     vcm     0       dc {vcm_v}
vlow    low     0       dc 0
iref    vdd     iref    dc 50n
vir     ir      0       dc {vcm_v}
vifd    ifd     0       dc 0.45

xbias   vdd 0 iref ir irep ioa1 ioa2 ifd                            gibres_bias
xtune   vdd 0 vcm vcm iref irep ioa1 ioa2 ma mb vg wo mb low vb     gibres_tune

* OA1 drives a servo that moves ma as the array moves it about the tuned
* well, and OA2 holds mb while it sinks the master current.
bservo  ma      0       v = {vcm_v} + 0.2*(v(wo) - {vcm_v})
imaster 0       mb      dc {imaster_v}

.control
op
let vos1_mv = 1000*(v(ma) - v(vcm))
let vos2_mv = 1000*(v(vcm) - v(mb))
let vab_mv = vos1_mv + vos2_mv
let vg_mv = 1000*v(vg)
echo "vos1_mv = $&vos1_mv"
echo "vos2_mv = $&vos2_mv"
echo "vab_mv = $&vab_mv"
echo "vg_mv = $&vg_mv"
.endc
.end
