* ----------------------------------------------------------------------------
* gibres_precharge.spice  Power-on precharge of the sense and master nodes
* ----------------------------------------------------------------------------

.subckt gibres_precharge vdd vss iref vcm vcmi vcmt vcms ma mb outp outn well
+ vip vin pd pgb vg pgm

* ---- bias detector ---------------------------------------------------------
* pgb follows the supply ramp through xcpor1 and xcpor2 and falls once the
* PTAT current flows in xdet, reaching the inverter's threshold about 1.1 ms
* later at sf, 0 C. By then the filter op-amp is biased, its outputs have
* reached vcmi through the CMFB, and each tuning op-amp's stage 1 has charged
* its large mirror, so every loop leaves the precharge near its working
* point. gibres_tune resets the tuning op-amps' stage 1 on pgb.
xdet   pgb  iref  vss  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ one 5 nA bias unit, outruns xpu
xpu    pgb  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1     ps=1     $ off, pA leakage keeps pgb defined while the bias is off
xcpor1 pgb  vdd   sky130_fd_pr__cap_mim_m3_1  w=42  l=42  $ with xcpor2 7 pF, so the outputs have settled when vcms is let go
xcpor2 pgb  vdd   sky130_fd_pr__cap_mim_m3_1  w=42  l=42  $ same as xcpor1

* pd re-arms the detector, so power-down holds every node as a supply ramp
* does and wake-up ends the precharge on the PTAT current, as power-on does.
xpdi   pdb  pd    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1     ps=1     $ minimum, standard Vt for low leakage
xpdn   pdb  pd    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1     ps=1     $ minimum
xarm   pgb  pdb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1     ps=1     $ beats xdet's leakage once iref is off

* ---- inverters -------------------------------------------------------------
* pg is low and hold is high during the precharge. pgb falls slowly, so the
* switches below take these two sharp copies and let go at one time.
xinvp  pg   pgb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1     ps=1     $ minimum, standard Vt for low leakage
xinvn  pg   pgb   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1     ps=1     $ minimum
xholp  hold pg    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1     ps=1     $ minimum, standard Vt for low leakage
xholn  hold pg    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1     ps=1     $ minimum

* ---- precharge switches ----------------------------------------------------
* vcmi, ma and mb are held at vcm, their working level within a few tens of
* mV, until the bias is up. vcmi would follow a ramp only slowly through its
* sense devices, and ma and mb would slew on the 12.5 nA master current for
* about 1 ms. Each well sits at vcm, so neither junction is biased once the
* node has settled.
xsw    vcmi pg    vcm  vcm  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29    as=0.29    pd=1.58  ps=1.58  $ about 100 kohm on, off by 0.3 V of VGS once pg is at vdd
xswa   ma   pg    vcm  vcm  sky130_fd_pr__pfet_01v8_lvt  w=1     l=8     ad=0.29    as=0.29    pd=1.58  ps=1.58  $ master end A, L=8 for low off current at 70 C
xswb   mb   pg    vcm  vcm  sky130_fd_pr__pfet_01v8_lvt  w=1     l=8     ad=0.29    as=0.29    pd=1.58  ps=1.58  $ master end B, L=8 for low off current at 70 C

* ---- amplifier input holds -------------------------------------------------
* Left to R3 and the biquad capacitors, vip and vin sit tens of mV from vcm
* when the precharge ends. Through the input pair's tail that step moves the
* output common mode, which the attenuated CM sense corrects only over
* several ms, so the master ends and every slave's ends would still move
* after the gates are released on pgm.
xswip  vip  pg    vcm  vcm  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29    as=0.29    pd=1.58  ps=1.58  $ as xsw, Vds near 0 when off, so no leakage offset across R3
xswin  vin  pg    vcm  vcm  sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29    as=0.29    pd=1.58  ps=1.58  $ same as xswip

* ---- sense resets ----------------------------------------------------------
* vcmt and vcms are tied to both outputs, so each sits at the output common
* mode when the precharge ends and its capacitors hold no offset that its
* slow devices would take ms to drain. With vcms free and vcmi held, the
* CMFB tail's turn-on left vcms 16 mV under the outputs, and the CM loop
* moved the outputs by as much (doc/failures.rst, section 9). The wells sit
* on vdd, so no junction joins a sense to an output.
xswt1  vcmt pg    outp vdd sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29    as=0.29    pd=1.58  ps=1.58  $ about 100 kohm on against 7 pF, Vds near 0 when off
xswt2  vcmt pg    outn vdd sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29    as=0.29    pd=1.58  ps=1.58  $ same as xswt1
xsws1  vcms pg    outp vdd sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29    as=0.29    pd=1.58  ps=1.58  $ same as xswt1
xsws2  vcms pg    outn vdd sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5   ad=0.29    as=0.29    pd=1.58  ps=1.58  $ same as xswt1

* ---- well hold -------------------------------------------------------------
* The well is held at vcm with the other nodes, so in power-down the slaves
* keep every filter node at vcm and no array junction is biased. An nMOS
* switch on hold conducts only once vdd is above vcm, late in a supply ramp,
* so it never draws vcm into an unpowered supply. At 0.3 V of VGS it holds
* against leakage, not against OA1, which lifts the well during the precharge
* and pulls it down on its 200 nA sink when the precharge ends.
xsww   well hold  vcm  vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5   ad=0.58    as=0.58    pd=2.58  ps=2.58  $ holds the well against leakage in power-down

* ---- output holds ----------------------------------------------------------
* The output senses' wells sit on the outputs, so a low output would
* forward-bias them, and the outputs are held at vcm in power-down. These are
* nMOS switches on pd, because a pMOS switch from vcm turns on while vdd is
* still below vcm and holds the outputs through a supply ramp, which slows
* start-up (settle 6.05 ms at sf_cold against 4.26 ms).
xswp   outp pd    vcm  vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=1     ad=0.29    as=0.29    pd=1.58  ps=1.58  $ beats nA of leakage at 0.3 V of VGS
xswn   outn pd    vcm  vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=1     ad=0.29    as=0.29    pd=1.58  ps=1.58  $ same as xswp

* ---- gate reference pull-down ---------------------------------------------------
* The gate bootstrap cells tie each array gate to vg until pgb falls, so the
* 0.8 V rise of the filter nodes drives about 13 pC through their coupling
* capacitors into vg, which only irep can sink. vg is therefore held at vss
* until the PTAT current flows, and the replica then lifts vg and every gate
* to their working level. pge is a faster copy of pgb for this. In
* power-down pge is held low, because vg at vss would turn the slaves on and
* let the inputs draw nA into the held nodes.
xdete  pge  iref  vss  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ one 5 nA bias unit, as xdet
xpue   pge  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1     ps=1     $ off, as xpu
xcpe   pge  vdd   sky130_fd_pr__cap_mim_m3_1  w=22  l=22  $ about 1 pF, falls about 0.2 ms after the PTAT current flows
xpde   pge  pd    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1     ps=1     $ vg is left to the replica in power-down
xswg   vg   pge   vss  vss  sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16    as=1.16    pd=4.58  ps=4.58  $ sinks the coupled charge, off while vg works

* ---- master gate hold --------------------------------------------------------
* pgm falls about four times later than pgb and releases every gate
* bootstrap. A released gate keeps any later swing of its ends for a few ms,
* so the release waits for the slow tails of the output common mode and of
* vcmt after the precharge.
xdetm1 pgm  iref  dm1  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ eight bias units in series, about 0.6 nA
xdetm2 dm1  iref  dm2  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ same as xdetm1
xdetm3 dm2  iref  dm3  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ same as xdetm1
xdetm4 dm3  iref  dm4  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ same as xdetm1
xdetm5 dm4  iref  dm5  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ same as xdetm1
xdetm6 dm5  iref  dm6  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ same as xdetm1
xdetm7 dm6  iref  dm7  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ same as xdetm1
xdetm8 dm7  iref  vss  vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58    as=0.58    pd=2.58  ps=2.58  $ same as xdetm1
xpum   pgm  vdd   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1     ps=1     $ off, as xpu
xcpm   pgm  vdd   sky130_fd_pr__cap_mim_m3_1  w=42  l=42  $ 3.5 pF
xarmm  pgm  pdb   vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1     ps=1     $ as xarm

.ends gibres_precharge
