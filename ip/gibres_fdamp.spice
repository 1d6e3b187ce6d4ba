* ----------------------------------------------------------------------------
* gibres_fdamp.spice  Fully differential Miller op-amp with CMFB
* ----------------------------------------------------------------------------


.subckt gibres_fdamp vdd vss inp inn outp outn vref vcms ifd cmo cmi pd

* --------------------------------------------------------------------------
* Bias mirror
* --------------------------------------------------------------------------
* Every tail and sink is a whole number of 50 nA units copied from the
* diode, so ratios hold without m=. The units are 640 um2 because the ratio
* of the first-stage tail to the CM tail reaches the output common mode, and
* each self-cascode device keeps a tenth of its unit's W/L.
xbias1a  m_bias1  ifd  vss      vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ long L and 640 um2 for ratio accuracy
xbias1b  ifd      ifd  m_bias1  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance
xbias2a  m_bias2  ifd  vss      vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ long L and 640 um2 for ratio accuracy
xbias2b  ifd      ifd  m_bias2  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance

* --------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------
* The input common mode follows half the output common mode through the
* filter resistors, and tail current that rises with it is positive CM
* feedback. The self-cascoded units keep that loop gain well below one.
xtail1a  m_tail1  ifd  vss      vss  sky130_fd_pr__nfet_01v8      w=32  l=20  ad=9.28  as=9.28  pd=32.58  ps=32.58  $ 2 units, 100 nA
xtail1b  tail     ifd  m_tail1  vss  sky130_fd_pr__nfet_01v8_lvt  w=64  l=4   ad=18.56 as=18.56 pd=64.58  ps=64.58   $ self-cascode raises output resistance
xtail2a  m_tail2  ifd  vss      vss  sky130_fd_pr__nfet_01v8      w=32  l=20  ad=9.28  as=9.28  pd=32.58  ps=32.58  $ 2 units, 100 nA
xtail2b  tail     ifd  m_tail2  vss  sky130_fd_pr__nfet_01v8_lvt  w=64  l=4   ad=18.56 as=18.56 pd=64.58  ps=64.58   $ self-cascode raises output resistance
xinp     fp       inp  tail     vss  sky130_fd_pr__nfet_01v8_lvt  w=40  l=8   ad=11.6  as=11.6  pd=40.58  ps=40.58  $ area for flicker, lvt for tail headroom
xinn     fn       inn  tail     vss  sky130_fd_pr__nfet_01v8_lvt  w=40  l=8   ad=11.6  as=11.6  pd=40.58  ps=40.58  $ area for flicker, lvt for tail headroom
xloadp1  fp       cmi  sload_p      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ long L keeps gm/I low, W=8 trades cmi gate load for matching
xloadp2  fp       cmi  sload_p      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ long L keeps gm/I low, W=8 trades cmi gate load for matching
xloadn1  fn       cmi  sload_n      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ long L keeps gm/I low, W=8 trades cmi gate load for matching
xloadn2  fn       cmi  sload_n      vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ long L keeps gm/I low, W=8 trades cmi gate load for matching

* --------------------------------------------------------------------------
* Second stage
* --------------------------------------------------------------------------
* Each driver's source is switched by a standard-Vt device, because an lvt
* driver leaks about 3 nA at ff, 70 C even with its gate at vdd.
xhdp      hp        pd   vdd       vdd  sky130_fd_pr__pfet_01v8      w=8  l=0.15 ad=2.32  as=2.32  pd=8.58  ps=8.58  $ about 1 mV drop at 250 nA, pA off
xhdn      hn        pd   vdd       vdd  sky130_fd_pr__pfet_01v8      w=8  l=0.15 ad=2.32  as=2.32  pd=8.58  ps=8.58  $ same as xhdp
xdrvp     outp      fp   hp        vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=1   ad=2.32  as=2.32  pd=8.58  ps=8.58  $ VSG leaves load headroom at ss
xdrvn     outn      fn   hn        vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=1   ad=2.32  as=2.32  pd=8.58  ps=8.58  $ VSG leaves load headroom at ss
xsinkp1a  m_sinkp1  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ 5 units, 250 nA
xsinkp1b  outp      ifd  m_sinkp1  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance
xsinkp2a  m_sinkp2  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ 5 units, 250 nA
xsinkp2b  outp      ifd  m_sinkp2  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance
xsinkp3a  m_sinkp3  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ 5 units, 250 nA
xsinkp3b  outp      ifd  m_sinkp3  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance
xsinkp4a  m_sinkp4  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ 5 units, 250 nA
xsinkp4b  outp      ifd  m_sinkp4  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance
xsinkp5a  m_sinkp5  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ 5 units, 250 nA
xsinkp5b  outp      ifd  m_sinkp5  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance
xsinkn1a  m_sinkn1  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ 5 units, 250 nA
xsinkn1b  outn      ifd  m_sinkn1  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance
xsinkn2a  m_sinkn2  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ 5 units, 250 nA
xsinkn2b  outn      ifd  m_sinkn2  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance
xsinkn3a  m_sinkn3  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ 5 units, 250 nA
xsinkn3b  outn      ifd  m_sinkn3  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance
xsinkn4a  m_sinkn4  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ 5 units, 250 nA
xsinkn4b  outn      ifd  m_sinkn4  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance
xsinkn5a  m_sinkn5  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=32 l=20  ad=9.28  as=9.28  pd=32.58 ps=32.58 $ 5 units, 250 nA
xsinkn5b  outn      ifd  m_sinkn5  vss  sky130_fd_pr__nfet_01v8_lvt  w=64 l=4   ad=18.56 as=18.56 pd=64.58 ps=64.58  $ self-cascode raises output resistance

* --------------------------------------------------------------------------
* Miller compensation
* --------------------------------------------------------------------------
xrzp1  fp  zp1  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzp2  zp1  zp2  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzp3  zp2  zp3  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzp4  zp3  zp4  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzp5  zp4  zp5  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzp6  zp5  zp6  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzn1  fn  zn1  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzn2  zn1  zn2  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzn3  zn2  zn3  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzn4  zn3  zn4  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzn5  zn4  zn5  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res
xrzn6  zn5  zn6  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 6 x 84 kohm, LHP zero holds 45 deg at ss with low res

xccp1  zp6  outp  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ sets GBW near 100 kHz
xccn1  zn6  outn  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ sets GBW near 100 kHz

* --------------------------------------------------------------------------
* Common-mode amplifier
* --------------------------------------------------------------------------
* The pair shares one tail and has no degeneration. Any mismatch between the
* load, cmo and tail units is a current that the pair must correct, so its
* full transconductance keeps the output common mode close to vcmi, and every
* slave's resistance with it. A threshold step between the loads and the cmo
* units reaches the output common mode twice over, because the pair splits
* twice the current that it steers, so those units are W=8. The CM loop
* crosses near 40 kHz, below the pole of their gates on cmi.
xctail1a  m_ctail1  ifd   vss       vss  sky130_fd_pr__nfet_01v8      w=32  l=20  ad=9.28  as=9.28  pd=32.58  ps=32.58  $ 4 units, 200 nA
xctail1b  ctail     ifd   m_ctail1  vss  sky130_fd_pr__nfet_01v8_lvt  w=64  l=4   ad=18.56 as=18.56 pd=64.58  ps=64.58   $ self-cascode raises output resistance
xctail2a  m_ctail2  ifd   vss       vss  sky130_fd_pr__nfet_01v8      w=32  l=20  ad=9.28  as=9.28  pd=32.58  ps=32.58  $ 4 units, 200 nA
xctail2b  ctail     ifd   m_ctail2  vss  sky130_fd_pr__nfet_01v8_lvt  w=64  l=4   ad=18.56 as=18.56 pd=64.58  ps=64.58   $ self-cascode raises output resistance
xctail3a  m_ctail3  ifd   vss       vss  sky130_fd_pr__nfet_01v8      w=32  l=20  ad=9.28  as=9.28  pd=32.58  ps=32.58  $ 4 units, 200 nA
xctail3b  ctail     ifd   m_ctail3  vss  sky130_fd_pr__nfet_01v8_lvt  w=64  l=4   ad=18.56 as=18.56 pd=64.58  ps=64.58   $ self-cascode raises output resistance
xctail4a  m_ctail4  ifd   vss       vss  sky130_fd_pr__nfet_01v8      w=32  l=20  ad=9.28  as=9.28  pd=32.58  ps=32.58  $ 4 units, 200 nA
xctail4b  ctail     ifd   m_ctail4  vss  sky130_fd_pr__nfet_01v8_lvt  w=64  l=4   ad=18.56 as=18.56 pd=64.58  ps=64.58   $ self-cascode raises output resistance
xcms      cmo       vcms  ctail     vss  sky130_fd_pr__nfet_01v8      w=20  l=20  ad=5.8   as=5.8   pd=20.58  ps=20.58  $ area for 1 mV offset at 3 sigma
xcmr      cmd       vref  ctail     vss  sky130_fd_pr__nfet_01v8      w=20  l=20  ad=5.8   as=5.8   pd=20.58  ps=20.58  $ area for 1 mV offset at 3 sigma
xcmo1     cmo       cmo   scmo       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ 4 units carry the pair's 100 nA at the load density, W as the loads
xcmo2     cmo       cmo   scmo       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ 4 units carry the pair's 100 nA at the load density, W as the loads
xcmo3     cmo       cmo   scmo       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ 4 units carry the pair's 100 nA at the load density, W as the loads
xcmo4     cmo       cmo   scmo       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ 4 units carry the pair's 100 nA at the load density, W as the loads
xcmd1     cmd       cmd   scmd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ balances the pair drains
xcmd2     cmd       cmd   scmd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ balances the pair drains
xcmd3     cmd       cmd   scmd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ balances the pair drains
xcmd4     cmd       cmd   scmd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58    $ balances the pair drains

* --------------------------------------------------------------------------
* Load degeneration
* --------------------------------------------------------------------------
* A threshold step between the loads and the cmo units is a current that the
* CM pair must correct, and it set most of the output common-mode offset,
* which splits R1 and R2 by about 4 % a mV. Each group's source resistor
* drops about 50 mV, which cuts that current 2.5 times. Wider loads would
* have done the same, but their gate load on cmi took the CM loop's margin.
xrdlp0  vdd      dlp1     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ six 166 kohm units, 1 Mohm for the 50 nA of one side's loads
xrdlp1  dlp1     dlp2     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdlp2  dlp2     dlp3     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdlp3  dlp3     dlp4     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdlp4  dlp4     dlp5     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdlp5  dlp5     sload_p  vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdln0  vdd      dln1     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdln1  dln1     dln2     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdln2  dln2     dln3     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdln3  dln3     dln4     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdln4  dln4     dln5     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdln5  dln5     sload_n  vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdlp0
xrdco0  vdd      dco1     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ three units, 0.5 Mohm for the cmo units' 100 nA
xrdco1  dco1     dco2     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdco0
xrdco2  dco2     scmo     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdco0
xrdcd0  vdd      dcd1     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdco0
xrdcd1  dcd1     dcd2     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdco0
xrdcd2  dcd2     scmd     vss  sky130_fd_pr__res_high_po  w=0.35  l=166  $ same as xrdco0
* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------
* fp and fn are pulled to vdd and ifd to vss, so the drivers, every tail and
* every sink are off. The outputs are held at vcm by gibres_precharge.
xpdi     pdb       pd    vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1      ps=1      $ minimum, standard Vt for low leakage
xpdn     pdb       pd    vss       vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1      ps=1      $ minimum
xofp     fp        pdb   vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1      ps=1      $ standard Vt, pA into fp in use
xofn     fn        pdb   vdd       vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1      ps=1      $ same as xofp
xofb     ifd       pd    vss       vss  sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1      ps=1      $ standard Vt, pA out of ifd in use

.ends gibres_fdamp
