GIBRES master_current: master current from the PTAT and bias alone
* ----------------------------------------------------------------------------
* master_current.sp  PTAT at code 8 into the bias mirrors
* ----------------------------------------------------------------------------
.param vcm_v=0.8 vab_v=30.76m vg_v=0.101

vsup    vdd     0       dc {vdd}
vlow    low     0       dc 0
vpd     pd      0       dc 0

xptat   vdd 0 vdd low low low pd iptat                              gibres_ptat
viptat  iptat   iref    dc 0
xbias   vdd 0 iref ir irep ioa1 ioa2 ifd                            gibres_bias

* ---- outputs held near their levels in the chip ------------------------------
vir     ir      0       dc {vcm_v + vab_v/2}
virep   irep    0       dc {vg_v}
vioa1   ioa1    0       dc 0.9
vioa2   ioa2    0       dc 0.9
vifd    ifd     0       dc 0.45

.control
op
let imaster_na = 1e9*i(vir)
let iptat_na = 1e9*i(viptat)
echo "imaster_na = $&imaster_na"
echo "iptat_na = $&iptat_na"
.endc
.end
