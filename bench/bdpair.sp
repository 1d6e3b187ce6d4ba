GIBRES bdpair: designed offset of the bulk-driven pair alone
* ----------------------------------------------------------------------------
* bdpair.sp  Bulk voltage that balances the two drain currents
* ----------------------------------------------------------------------------
* Both drains are held at 0.32 V, the level of the op-amp's mirror diode
* (four 36 um x 20 um nfets at 10 nA) on the OA2 follower at tt. The pair is
* saturated there, and the diode's spread over the corners (0.25 V to 0.37 V)
* moves the offset by about 0.01 mV.
.param vcm_v=0.8 drain_v=0.32 tail_i=20n

* ---- supply, tail and drains -----------------------------------------------
vsup    vdd   0    dc {vdd}
itail   vdd   s    dc {tail_i}
vda     da    0    dc {drain_v}
vdb     db    0    dc {drain_v}

* ---- bulk drive, wa = vcm + vd/2, wb = vcm - vd/2 --------------------------
vvd     vd    0    dc 0
bwa     wa    0    v = {vcm_v} + v(vd)/2
bwb     wb    0    v = {vcm_v} - v(vd)/2

* ---- device under test, gate at vss ----------------------------------------
xdut    wa wb 0 s da db 0  gibres_bdpair

.control
dc vvd -60m 90m 0.1m
let unbalance = i(vda) - i(vdb)
meas dc vd_bal find v(vd) when unbalance=0
let vos_mv = 1000*vd_bal
echo "vos_mv = $&vos_mv"
.endc
.end
