* ----------------------------------------------------------------------------
* gibres_core.spice
* GIBRES filter and tuning loop, loops open
* ----------------------------------------------------------------------------
* Every feedback loop leaves this cell through a port pair that gibres joins:
* wo/well (OA1 to the array well), bo/mb (OA2 to master end B), oap/outp and
* oan/outn (filter amplifier outputs), cmo/cmi (CMFB). The stability benches
* insert their probes between the two ports of a pair. sip/sin take the input
* common-mode sense to inp/inn apart from R1, so that a bench can measure R1's
* current alone.

.subckt gibres_core vdd vss inp inn outp outn vcm trim3 trim2 trim1 trim0
+ mon_p mon_n wo well bo mb oap oan cmo cmi sip sin

* ---- reference and bias --------------------------------------------------
xptat   vdd vss trim3 trim2 trim1 trim0 iref            gibres_ptat
xbias   vdd vss iref ma irep ioa1 ioa2 ifd               gibres_bias

* ---- tuning loop ---------------------------------------------------------
xtune   vdd vss vcm vcms iref irep ioa1 ioa2 ma mb vg wo bo  gibres_tune

* ---- resistor array ------------------------------------------------------
* r1 input to x, r2 x to the opposite output, r3 x to the amplifier input
xarray  well vg ma mb
+       inp xp  xp outn  xp vip
+       inn xn  xn outp  xn vin
+       mon_p mon_n vss                                  gibres_array

* ---- filter amplifier and capacitors -------------------------------------
xfd     vdd vss vip vin oap oan vcmi vcms ifd cmo cmi    gibres_fdamp
xbq     xp xn vip vin outp outn                          gibres_biquad

* ---- common-mode senses ----------------------------------------------------
* The CMFB holds vcms, the output common mode, at vcmi, the input common mode,
* so every filter node and the master sit at the input common mode.
xsenseo oap oan vcms vss                                 gibres_cmsense
xsensei sip sin vcmi vss                                 gibres_cmsense

* vcmi would follow a ramp of the inputs only slowly through the sense
* devices, so it is held at vcm until the bias is up.
xpre    vdd vss iref vcm vcmi                            gibres_precharge

* vcms carries the n-well estimate of the pair halves (cnw_vcms in
* gibres_tune) and cw_vcms, so vcmi gets the same to vss and an input
* common-mode step moves both midpoints alike. Resize it with the pair's
* extracted well.
xcmatch1 vcmi vss  sky130_fd_pr__cap_mim_m3_1  w=22  l=22  $ half of the 1.9 pF well estimate on vcms
xcmatch2 vcmi vss  sky130_fd_pr__cap_mim_m3_1  w=22  l=22  $ half of the 1.9 pF well estimate on vcms

* ---- estimated wire loads ------------------------------------------------
* Routing between the drawn array and the rest of the chip, estimated as a
* 300 um run of met2 at about 0.1 fF/um, the well strap a little more.
cw_well  well  vss  40f
cnw_well well  vss  0.5p   $ array n-well estimate, about 4,000 um2
cw_vg    vg    vss  30f
cw_ma    ma    vss  30f
cw_mb    mb    vss  30f
cw_vcms  vcms  vss  30f
cw_vcmi  vcmi  vss  30f
cw_xp    xp    vss  20f
cw_xn    xn    vss  20f
cw_vip   vip   vss  20f
cw_vin   vin   vss  20f
cw_outp  outp  vss  20f
cw_outn  outn  vss  20f
cw_inp   inp   vss  20f
cw_inn   inn   vss  20f
cw_sip   sip   vss  20f
cw_sin   sin   vss  20f
cw_monp  mon_p vss  20f
cw_monn  mon_n vss  20f

.ends gibres_core
