* ----------------------------------------------------------------------------
* gibres_precharge.spice  Power-on precharge of the sense and master nodes
* ----------------------------------------------------------------------------

.subckt gibres_precharge vdd vss iref vcm vcmi vcmt ma mb outp outn well pd

* ---- bias detector ---------------------------------------------------------
* pgb follows the supply ramp through xcpor and falls once the PTAT current
* flows in xdet, so the precharge ends when the bias is up, not after a time.
xdet   pgb  iref  vss  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ one 5 nA bias unit, outruns xpu
xpu    pgb  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1     ps=1     $ off, pA leakage keeps pgb defined while the bias is off
xcpor  pgb  vdd   sky130_fd_pr__cap_mim_m3_1  w=10  l=10  $ 0.2 pF, pgb tracks a 100 us ramp

* pd re-arms the detector, so power-down holds every node as a supply ramp
* does and wake-up ends the precharge on the PTAT current, as power-on does.
xpdi   pdb  pd    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1     ps=1     $ minimum, standard Vt for low leakage
xpdn   pdb  pd    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1     ps=1     $ minimum
xarm   pgb  pdb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1     ps=1     $ beats xdet's leakage once iref is off

* ---- inverter --------------------------------------------------------------
xinvp  pg   pgb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1     ps=1     $ minimum, standard Vt for low leakage
xinvn  pg   pgb   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1     ps=1     $ minimum

* ---- precharge switches ----------------------------------------------------
* Each node is held at vcm, its working level within a few tens of mV, until
* the bias is up. vcmi and vcmt would follow a ramp only slowly through their
* sense devices, and ma and mb would slew on the 12.5 nA master current for
* about 1 ms. Each well sits at vcm, so neither junction is biased once the
* node has settled.
xsw    vcmi pg    vcm  vcm  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29    as=0.29    pd=1.58  ps=1.58  $ about 100 kohm on, off by 0.3 V of VGS once pg is at vdd
xswt   vcmt pg    vcm  vcm  sky130_fd_pr__pfet_01v8_lvt  w=1     l=8     ad=0.29    as=0.29    pd=1.58  ps=1.58  $ tuning reference, L=8 for low off current at 70 C
xswa   ma   pg    vcm  vcm  sky130_fd_pr__pfet_01v8_lvt  w=1     l=8     ad=0.29    as=0.29    pd=1.58  ps=1.58  $ master end A, L=8 for low off current at 70 C
xswb   mb   pg    vcm  vcm  sky130_fd_pr__pfet_01v8_lvt  w=1     l=8     ad=0.29    as=0.29    pd=1.58  ps=1.58  $ master end B, L=8 for low off current at 70 C

* The output senses' wells sit on the outputs, so a low output would
* forward-bias them, and the outputs are held at vcm in power-down. These are
* nMOS switches on pd, because a pMOS switch from vcm turns on while vdd is
* still below vcm and holds the outputs through a supply ramp, which slows
* start-up (settle 6.05 ms at sf_cold against 4.26 ms).
xswp   outp pd    vcm  vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=1     ad=0.29    as=0.29    pd=1.58  ps=1.58  $ beats nA of leakage at 0.3 V of VGS
xswn   outn pd    vcm  vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=1     ad=0.29    as=0.29    pd=1.58  ps=1.58  $ same as xswp

* The well is held at vcm with the other nodes, so in power-down the slaves
* keep every filter node at vcm and no array junction is biased. An nMOS
* switch on pgb conducts only once vdd is above vcm, late in a supply ramp.
* At 0.3 V of VGS it holds against leakage but not against OA1, which still
* lifts the well in the last tens of us before the precharge ends.
xsww   well pgb   vcm  vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   ad=0.58    as=0.58    pd=2.58  ps=2.58  $ holds the well against leakage in power-down

.ends gibres_precharge
