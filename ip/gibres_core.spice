* ----------------------------------------------------------------------------
* gibres_core.spice  GIBRES filter and tuning loop, loops open
* ----------------------------------------------------------------------------
* Every feedback loop leaves this cell through a port pair that gibres joins:
* wo/well (OA1 to the array well), bo/mb (OA2 to master end B), oap/outp and
* oan/outn (filter amplifier outputs), cmo/cmi (CMFB). The stability benches
* insert their probes between the two ports of a pair. sip/sin take the input
* common-mode sense to inp/inn apart from R1, so that a bench can measure R1's
* current alone.

.subckt gibres_core vdd vss inp inn outp outn vcm trim3 trim2 trim1 trim0
+ mon_p mon_n pd wo well bo mb oap oan cmo cmi sip sin

* ---- reference and bias --------------------------------------------------
xptat   vdd vss trim3 trim2 trim1 trim0 pd iref         gibres_ptat
xbias   vdd vss iref ma irep ioa1 ioa2 ifd               gibres_bias

* ---- tuning loop ---------------------------------------------------------
xtune   vdd vss vcm vcmt iref irep ioa1 ioa2 ma mb vg wo bo pgb vb gibres_tune

* ---- resistor array ------------------------------------------------------
* r1 input to x, r2 x to the opposite output, r3 x to the amplifier input
xarray  well gmon gm ma mb
+       inp xp  xp outn  xp vip
+       inn xn  xn outp  xn vin
+       g1p g2p g3p g1n g2n g3n
+       mon_p mon_n vss                                  gibres_array

* ---- gate bootstrap ----------------------------------------------------------
* Each slave resistor's gate follows the mean of its ends at signal
* frequencies, and so does the master's, so that neither the filter's own
* common-mode swing nor the ripple of the tuning reference modulates the
* slaves. The master takes two cells for its four parallel units. Its gate
* follows mb alone, which carries the same reference ripple as ma: coupled
* to ma as well, the gate raised the well loop's gain and left 46 deg at
* ff_hot. Every gate is held at vg on pgm until vg, the filter nodes and
* the tuning loops have settled, because a gate keeps any later swing of its
* ends for a few ms. Released on pgb, the slave gates sat 5 mV to 30 mV
* from vg after the precharge. The monitor has a cell of its own, so its
* gate carries the same leakage offset as the others during the trim.
xbt1p   inp  xp    g1p  vg vb pgm vss                     gibres_gateboot
xbt2p   xp   outn  g2p  vg vb pgm vss                     gibres_gateboot
xbt3p   xp   vip   g3p  vg vb pgm vss                     gibres_gateboot
xbt1n   inn  xn    g1n  vg vb pgm vss                     gibres_gateboot
xbt2n   xn   outp  g2n  vg vb pgm vss                     gibres_gateboot
xbt3n   xn   vin   g3n  vg vb pgm vss                     gibres_gateboot
xbtm1   mb   mb    gm   vg vb pgm vss                     gibres_gateboot
xbtm2   mb   mb    gm   vg vb pgm vss                     gibres_gateboot
xbtmon  mon_p mon_n gmon vg vb pgm vss                    gibres_gateboot

* ---- filter amplifier and capacitors -------------------------------------
xfd     vdd vss vip vin oap oan vcmi vcms ifd cmo cmi pd gibres_fdamp
xbq     xp xn vip vin outp outn                          gibres_biquad

* ---- common-mode senses ----------------------------------------------------
* The CMFB holds vcms, the output common mode, at vcmi, the input common mode,
* so every filter node sits at the input common mode. vcms and vcmi come from
* high-resistance senses that follow their nodes capacitively at the signal
* frequencies. The master is referred to vcmt, a third and low-resistance sense
* at the outputs, because the wells of one half of each pair load it and their
* junction leakage would offset a high-resistance node.
xsenseo oap oan vcms vss                                 gibres_cmsense
xsensei sip sin vcmi vss                                 gibres_cmsense
xsenset oap oan vcmt vss                                 gibres_refsense

* vcmi, both master ends, the amplifier inputs and the well are held at vcm,
* and vcmt and vcms at the outputs, until the bias is up and throughout
* power-down; the outputs are held at vcm throughout power-down. pgb, high during the precharge,
* resets the tuning op-amps' stage 1 for the same time.
xpre    vdd vss iref vcm vcmi vcmt vcms ma mb oap oan well vip vin pd pgb vg pgm
+       gibres_precharge

* vcmi is made slower than vcms, so the output common mode approaches an input
* common-mode step from below. Above the senses' corners both reach the CM
* pair through a capacitive divider of about 0.29, which holds the CM
* loop under 20 kHz, inside the pole of the loads' gates on cmi.
xcslow1  vcmi vss  sky130_fd_pr__cap_mim_m3_1  w=22  l=22  $ with xcslow2 to xcslow7, about 11 pF, ratio of vcmi under that of vcms
xcslow2  vcmi vss  sky130_fd_pr__cap_mim_m3_1  w=22  l=22  $ same as xcslow1
xcslow3  vcmi vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ same as xcslow1
xcslow4  vcmi vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ same as xcslow1
xcslow5  vcmi vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ same as xcslow1
xcslow6  vcmi vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ same as xcslow1
xcslow7  vcmi vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ same as xcslow1
xcatt1   vcms vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ with xcatt2 to xcatt5, 9 pF against the sense's 3.6 pF
xcatt2   vcms vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ same as xcatt1
xcatt3   vcms vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ same as xcatt1
xcatt4   vcms vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ same as xcatt1
xcatt5   vcms vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ same as xcatt1

* ---- estimated wire loads ------------------------------------------------
* Nets of the drawn array and pairs take their wiring and well capacitance
* from the extraction. These nets join schematic blocks only, estimated as a
* 200 um run of met2 at about 0.1 fF/um.
cw_vcmi  vcmi  vss  30f
cw_vcms  vcms  vss  30f
cw_sip   sip   vss  20f
cw_sin   sin   vss  20f

.ends gibres_core
