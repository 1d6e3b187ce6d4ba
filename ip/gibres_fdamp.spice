* ----------------------------------------------------------------------------
* gibres_fdamp.spice  Fully differential Miller op-amp with CMFB
* ----------------------------------------------------------------------------

.subckt gibres_fdamp vdd vss inp inn outp outn vref vcms ifd cmo cmi

* --------------------------------------------------------------------------
* Bias mirror
* --------------------------------------------------------------------------
* Every tail and sink is a whole number of 50 nA units copied from the
* diode, so ratios hold without m=.
xbias1a  m_bias1  ifd  vss      vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ long L for ratio accuracy
xbias1b  ifd      ifd  m_bias1  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance
xbias2a  m_bias2  ifd  vss      vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ long L for ratio accuracy
xbias2b  ifd      ifd  m_bias2  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance

* --------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------
* The input common mode follows half the output common mode through the
* filter resistors, and tail current that rises with it is positive CM
* feedback. The self-cascoded units keep that loop gain well below one.
xtail1a  m_tail1  ifd  vss      vss  sky130_fd_pr__nfet_01v8      w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58   $ 2 units, 100 nA
xtail1b  tail     ifd  m_tail1  vss  sky130_fd_pr__nfet_01v8_lvt  w=16  l=4   ad=4.64  as=4.64  pd=16.58  ps=16.58   $ self-cascode raises output resistance
xtail2a  m_tail2  ifd  vss      vss  sky130_fd_pr__nfet_01v8      w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58   $ 2 units, 100 nA
xtail2b  tail     ifd  m_tail2  vss  sky130_fd_pr__nfet_01v8_lvt  w=16  l=4   ad=4.64  as=4.64  pd=16.58  ps=16.58   $ self-cascode raises output resistance
xinp     fp       inp  tail     vss  sky130_fd_pr__nfet_01v8_lvt  w=40  l=8   ad=11.6  as=11.6  pd=40.58  ps=40.58  $ area for flicker, lvt for tail headroom
xinn     fn       inn  tail     vss  sky130_fd_pr__nfet_01v8_lvt  w=40  l=8   ad=11.6  as=11.6  pd=40.58  ps=40.58  $ area for flicker, lvt for tail headroom
xloadp1  fp       cmi  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=20  ad=4.64  as=4.64  pd=16.58  ps=16.58   $ long L keeps gm/I and flicker low
xloadp2  fp       cmi  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=20  ad=4.64  as=4.64  pd=16.58  ps=16.58   $ long L keeps gm/I and flicker low
xloadn1  fn       cmi  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=20  ad=4.64  as=4.64  pd=16.58  ps=16.58   $ long L keeps gm/I and flicker low
xloadn2  fn       cmi  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=20  ad=4.64  as=4.64  pd=16.58  ps=16.58   $ long L keeps gm/I and flicker low

* --------------------------------------------------------------------------
* Second stage
* --------------------------------------------------------------------------
xdrvp     outp      fp   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=1   ad=2.32  as=2.32  pd=8.58  ps=8.58  $ VSG leaves load headroom at ss
xdrvn     outn      fn   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=8  l=1   ad=2.32  as=2.32  pd=8.58  ps=8.58  $ VSG leaves load headroom at ss
xsinkp1a  m_sinkp1  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ 5 units, 250 nA
xsinkp1b  outp      ifd  m_sinkp1  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance
xsinkp2a  m_sinkp2  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ 5 units, 250 nA
xsinkp2b  outp      ifd  m_sinkp2  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance
xsinkp3a  m_sinkp3  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ 5 units, 250 nA
xsinkp3b  outp      ifd  m_sinkp3  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance
xsinkp4a  m_sinkp4  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ 5 units, 250 nA
xsinkp4b  outp      ifd  m_sinkp4  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance
xsinkp5a  m_sinkp5  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ 5 units, 250 nA
xsinkp5b  outp      ifd  m_sinkp5  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance
xsinkn1a  m_sinkn1  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ 5 units, 250 nA
xsinkn1b  outn      ifd  m_sinkn1  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance
xsinkn2a  m_sinkn2  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ 5 units, 250 nA
xsinkn2b  outn      ifd  m_sinkn2  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance
xsinkn3a  m_sinkn3  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ 5 units, 250 nA
xsinkn3b  outn      ifd  m_sinkn3  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance
xsinkn4a  m_sinkn4  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ 5 units, 250 nA
xsinkn4b  outn      ifd  m_sinkn4  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance
xsinkn5a  m_sinkn5  ifd  vss       vss  sky130_fd_pr__nfet_01v8      w=8  l=20  ad=2.32  as=2.32  pd=8.58  ps=8.58  $ 5 units, 250 nA
xsinkn5b  outn      ifd  m_sinkn5  vss  sky130_fd_pr__nfet_01v8_lvt  w=16 l=4   ad=4.64  as=4.64  pd=16.58 ps=16.58  $ self-cascode raises output resistance

* --------------------------------------------------------------------------
* Miller compensation
* --------------------------------------------------------------------------
xrzp1  fp   zp1  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 4 x 84 kohm, above 1/gm2 for a LHP zero
xrzp2  zp1  zp2  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 4 x 84 kohm, above 1/gm2 for a LHP zero
xrzp3  zp2  zp3  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 4 x 84 kohm, above 1/gm2 for a LHP zero
xrzp4  zp3  zp4  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 4 x 84 kohm, above 1/gm2 for a LHP zero
xrzn1  fn   zn1  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 4 x 84 kohm, above 1/gm2 for a LHP zero
xrzn2  zn1  zn2  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 4 x 84 kohm, above 1/gm2 for a LHP zero
xrzn3  zn2  zn3  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 4 x 84 kohm, above 1/gm2 for a LHP zero
xrzn4  zn3  zn4  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 4 x 84 kohm, above 1/gm2 for a LHP zero

xccp1  zp4  outp  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ sets GBW near 100 kHz
xccn1  zn4  outn  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ sets GBW near 100 kHz

* --------------------------------------------------------------------------
* Common-mode amplifier
* --------------------------------------------------------------------------
xctail1a  m_ctail1  ifd   vss       vss  sky130_fd_pr__nfet_01v8      w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58   $ 2 units, 100 nA
xctail1b  ctails    ifd   m_ctail1  vss  sky130_fd_pr__nfet_01v8_lvt  w=16  l=4   ad=4.64  as=4.64  pd=16.58  ps=16.58   $ self-cascode raises output resistance
xctail2a  m_ctail2  ifd   vss       vss  sky130_fd_pr__nfet_01v8      w=8   l=20  ad=2.32  as=2.32  pd=8.58   ps=8.58   $ 2 units, 100 nA
xctail2b  ctailr    ifd   m_ctail2  vss  sky130_fd_pr__nfet_01v8_lvt  w=16  l=4   ad=4.64  as=4.64  pd=16.58  ps=16.58   $ self-cascode raises output resistance
xcms      cmo       vcms  ctails    vss  sky130_fd_pr__nfet_01v8      w=20  l=20  ad=5.8   as=5.8   pd=20.58  ps=20.58  $ area for 1 mV offset at 3 sigma
xcmr      cmd       vref  ctailr    vss  sky130_fd_pr__nfet_01v8      w=20  l=20  ad=5.8   as=5.8   pd=20.58  ps=20.58  $ area for 1 mV offset at 3 sigma

* Each half of the pair has its own tail, and the sources are joined through
* 2 Mohm. The degeneration lowers the CM loop gain to put the unity-gain
* frequency near 18 kHz at ff_hot, below the pole of the load gates on cmi.
xrdeg1  ctails  cdeg1   vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg2  cdeg1   cdeg2   vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg3  cdeg2   cdeg3   vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg4  cdeg3   cdeg4   vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg5  cdeg4   cdeg5   vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg6  cdeg5   cdeg6   vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg7  cdeg6   cdeg7   vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg8  cdeg7   cdeg8   vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg9  cdeg8   cdeg9   vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg10 cdeg9   cdeg10  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg11 cdeg10  cdeg11  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg12 cdeg11  cdeg12  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg13 cdeg12  cdeg13  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg14 cdeg13  cdeg14  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg15 cdeg14  cdeg15  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg16 cdeg15  cdeg16  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg17 cdeg16  cdeg17  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg18 cdeg17  cdeg18  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg19 cdeg18  cdeg19  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg20 cdeg19  cdeg20  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg21 cdeg20  cdeg21  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg22 cdeg21  cdeg22  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg23 cdeg22  cdeg23  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration
xrdeg24 cdeg23  ctailr  vss  sky130_fd_pr__res_high_po  w=0.35  l=90  $ 24 x 84 kohm, degeneration

xcmo1     cmo       cmo   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=20  ad=4.64  as=4.64  pd=16.58  ps=16.58   $ matches the load units
xcmo2     cmo       cmo   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=20  ad=4.64  as=4.64  pd=16.58  ps=16.58   $ matches the load units
xcmd1     cmd       cmd   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=20  ad=4.64  as=4.64  pd=16.58  ps=16.58   $ balances the pair drains
xcmd2     cmd       cmd   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=16  l=20  ad=4.64  as=4.64  pd=16.58  ps=16.58   $ balances the pair drains

.ends gibres_fdamp
