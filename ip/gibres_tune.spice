* ----------------------------------------------------------------------------
* gibres_tune.spice  Well and B loop op-amps with vg replica
* ----------------------------------------------------------------------------

.subckt gibres_tune vdd vss vcm vcms nbias irep ioa1 ioa2 ma mb vg wo bo pgb vb

* ---- OA1, well driver -------------------------------------------------------
* The larger half senses ma and feeds the mirror diode, so ma is the inverting
* input and the loop settles at ma = vcms + Vos.
xpair1  ma    vcms  g1  s1  d1m  d1p  vss  gibres_bdpair
xamp1   vdd   vss   d1m d1p s1   g1    wo   ioa1  nbias  gibres_bdamp

* ---- OA2, B follower --------------------------------------------------------
* Here the larger half senses vcms and feeds the stage-1 output, which flips
* the offset. With bo joined to mb, mb = vcms - Vos and OA2 sinks I_R.
xpair2  vcms  mb    g2  s2  d2p  d2m  vss  gibres_bdpair
xamp2   vdd   vss   d2m d2p s2   g2    bo   ioa2  nbias  gibres_bdamp

* The B loop has about five times the gain of the well loop and would cross
* near the op-amp's second pole (2 to 3 kHz), so OA2 takes four times OA1's
* Miller capacitance.
xcc2a   d2p   bo   sky130_fd_pr__cap_mim_m3_1  w=30 l=30  $ with xcc2b and xcc2c, B loop near 1.4 kHz
xcc2b   d2p   bo   sky130_fd_pr__cap_mim_m3_1  w=30 l=30  $ same as xcc2a
xcc2c   d2p   bo   sky130_fd_pr__cap_mim_m3_1  w=30 l=30  $ same as xcc2a

* ---- stage-1 resets ---------------------------------------------------------
* During the precharge each stage-1 output is tied to its mirror diode, so
* stage 2 runs near its working current while the tail charges the large
* mirror, and each loop starts near balance when the precharge ends. Without
* them start-up settled in 6.17 ms at sf_cold. The gates take the precharge
* detector's node pgb, which falls slowly, and not its sharp inverted copy:
* driven from that copy, the DC operating point at ff, 70 C fell back to a
* transient in 5 of 30 mismatch samples, and from pgb in none.
xrs1  d1p  pgb   d1m  vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=1  ad=0.29 as=0.29 pd=1.58 ps=1.58  $ 0.8 V of VGS when on, off with Vds near 0
xrs2  d2p  pgb   d2m  vss  sky130_fd_pr__nfet_01v8_lvt  w=1  l=1  ad=0.29 as=0.29 pd=1.58 ps=1.58  $ same as xrs1

* ---- well clamp --------------------------------------------------------------
* With OA1's sink limited, this follower holds the well no lower than about
* 0.45 V under vcm, so the array junctions stay off while vcms comes up. It
* is off by over 100 mV at the lowest tuned well.
xclamp  vdd   vcm   wo   vss  sky130_fd_pr__nfet_01v8_lvt  w=40 l=2  ad=11.60 as=11.60 pd=40.58 ps=40.58  $ sources 0.3 uA at 0.45 V under vcm, ss 0 C

* ---- vg replica -------------------------------------------------------------
* W is 3/4 of an array device, so with the well at vcm a slave would read
* about 8 Mohm and the well settles about 35 mV above vcm.
xrep    vg    vg    vcm vcm  sky130_fd_pr__pfet_01v8  w=30 l=1.5  ad=8.70 as=8.70 pd=30.58 ps=30.58

* The sink on irep reaches vg through this always-on device, which keeps irep
* its own net for layout. Its drop is below 1 uV.
xpass   vg    vdd   irep vss sky130_fd_pr__nfet_01v8  w=1  l=1    ad=0.29 as=0.29 pd=1.58  ps=1.58

* ---- gate bootstrap bias -----------------------------------------------------
* vb sits one diode above vg, so the bias devices of gibres_gateboot copy a
* fixed fraction of a PTAT current. The diode's 1.4 nA flows into vg and the
* replica gives up as much of irep, which lifts vg by about 10 mV. A single
* narrow device in place of the stack carried 5 nA to 14 nA, more than irep,
* and held vg near vcm with the array off.
xbsrc0  bs1   ioa1  vdd   vdd  sky130_fd_pr__pfet_01v8  w=4    l=19.9  ad=1.16  as=1.16  pd=4.58  ps=4.58  $ ten in series copy 1/14 of OA1's 20 nA diode
xbsrc1  bs2   ioa1  bs1   vdd  sky130_fd_pr__pfet_01v8  w=4    l=19.9  ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xbsrc0
xbsrc2  bs3   ioa1  bs2   vdd  sky130_fd_pr__pfet_01v8  w=4    l=19.9  ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xbsrc0
xbsrc3  bs4   ioa1  bs3   vdd  sky130_fd_pr__pfet_01v8  w=4    l=19.9  ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xbsrc0
xbsrc4  bs5   ioa1  bs4   vdd  sky130_fd_pr__pfet_01v8  w=4    l=19.9  ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xbsrc0
xbsrc5  bs6   ioa1  bs5   vdd  sky130_fd_pr__pfet_01v8  w=4    l=19.9  ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xbsrc0
xbsrc6  bs7   ioa1  bs6   vdd  sky130_fd_pr__pfet_01v8  w=4    l=19.9  ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xbsrc0
xbsrc7  bs8   ioa1  bs7   vdd  sky130_fd_pr__pfet_01v8  w=4    l=19.9  ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xbsrc0
xbsrc8  bs9   ioa1  bs8   vdd  sky130_fd_pr__pfet_01v8  w=4    l=19.9  ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xbsrc0
xbsrc9  vb    ioa1  bs9   vdd  sky130_fd_pr__pfet_01v8  w=4    l=19.9  ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xbsrc0
xbdio    vb    vb    vg    vss  sky130_fd_pr__nfet_01v8  w=8    l=1     ad=2.32  as=2.32  pd=8.58  ps=8.58  $ wide, so the bias devices run far below it

.ends gibres_tune
