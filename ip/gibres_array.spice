* ----------------------------------------------------------------------------
* gibres_array.spice  Tuned pMOS resistor array, one shared well
* ----------------------------------------------------------------------------

.subckt gibres_array well vg gm ma mb r1p_a r1p_b r2p_a r2p_b r3p_a r3p_b
+ r1n_a r1n_b r2n_a r2n_b r3n_a r3n_b g1p g2p g3p g1n g2n g3n mon_a mon_b vss

* Every device is 40 x 1.5 um (60 um2). Two in series give 10 Mohm at tt with
* the well about 35 mV above vcm, reach 10 Mohm at ss 0 C with vg near vss, and
* keep vg above vss at ff 70 C. vss is the substrate, reached only by the
* guard ring and the well junction.
*
* Each slave resistor and the master have a gate net of their own, so the
* level above can couple each gate to the mean of its resistor's ends. At DC
* every gate sits at vg. The monitor's gate is the port vg, which the core
* ties to the monitor's own bootstrap cell.

* ---- dummies, left end, gate on well ---------------------------------------
xdl1   well     well well     well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xdl2   well     well well     well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58

* ---- slaves, positive side, gates g1p to g3p -------------------------------
xr1pa  r1p_mid  g1p  r1p_a    well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xr1pb  r1p_b    g1p  r1p_mid  well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xr2pa  r2p_mid  g2p  r2p_a    well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xr2pb  r2p_b    g2p  r2p_mid  well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xr3pa  r3p_mid  g3p  r3p_a    well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xr3pb  r3p_b    g3p  r3p_mid  well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58

* ---- master, units 1 and 2, gate gm ----------------------------------------
xm1a   m1_mid   gm   ma       well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xm1b   mb       gm   m1_mid   well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xm2a   m2_mid   gm   ma       well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xm2b   mb       gm   m2_mid   well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58

* ---- monitor, gate vg ------------------------------------------------------
xmona  mon_mid  vg   mon_a    well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xmonb  mon_b    vg   mon_mid  well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58

* ---- master, units 3 and 4, gate gm ----------------------------------------
xm3a   m3_mid   gm   ma       well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xm3b   mb       gm   m3_mid   well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xm4a   m4_mid   gm   ma       well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xm4b   mb       gm   m4_mid   well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58

* ---- slaves, negative side, gates g1n to g3n -------------------------------
xr1na  r1n_mid  g1n  r1n_a    well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xr1nb  r1n_b    g1n  r1n_mid  well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xr2na  r2n_mid  g2n  r2n_a    well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xr2nb  r2n_b    g2n  r2n_mid  well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xr3na  r3n_mid  g3n  r3n_a    well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xr3nb  r3n_b    g3n  r3n_mid  well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58

* ---- dummies, right end, gate on well --------------------------------------
xdr1   well     well well     well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xdr2   well     well well     well  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58

.ends gibres_array
