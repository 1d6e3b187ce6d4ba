* ----------------------------------------------------------------------------
* gibres_bias.spice  Cascode bias mirrors fed by the PTAT reference
* ----------------------------------------------------------------------------

.subckt gibres_bias vdd vss iref ir irep ioa1 ioa2 ifd

* input, 50 nA
* Every nMOS cascode takes its gate from iref, so no bias branch is needed. The lower
* threshold of the lvt cascode sets the drain voltage of the unit under it.
xmci0     iref   iref   ni     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ lvt at 8x lower density, holds the unit at 0.13 V
xmci1     iref   iref   ni     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmci2     iref   iref   ni     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmci3     iref   iref   ni     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmci4     iref   iref   ni     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmci5     iref   iref   ni     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmci6     iref   iref   ni     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmci7     iref   iref   ni     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmci8     iref   iref   ni     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmci9     iref   iref   ni     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmni0     ni     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ L=8, weak inversion at 5 nA, 16 um2 for match
xmni1     ni     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmni2     ni     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmni3     ni     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmni4     ni     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmni5     ni     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmni6     ni     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmni7     ni     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmni8     ni     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmni9     ni     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0

* irep, 5 nA sunk
xmnr0     irep   iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0, no cascode because vg reaches 0 V

* ioa1, 20 nA sunk
xmca0     ioa1   iref   na     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmca1     ioa1   iref   na     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmca2     ioa1   iref   na     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmca3     ioa1   iref   na     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmna0     na     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmna1     na     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmna2     na     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmna3     na     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0

* ioa2, 20 nA sunk
xmcb0     ioa2   iref   nb     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmcb1     ioa2   iref   nb     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmcb2     ioa2   iref   nb     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmcb3     ioa2   iref   nb     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmnb0     nb     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmnb1     nb     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmnb2     nb     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmnb3     nb     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0

* pMOS input, 25 nA
xmcp0     vbp    iref   nk     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmcp1     vbp    iref   nk     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmcp2     vbp    iref   nk     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmcp3     vbp    iref   nk     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmcp4     vbp    iref   nk     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmnp0     nk     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmnp1     nk     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmnp2     nk     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmnp3     nk     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmnp4     nk     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmqi0     vbp    vcp    pi     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ low density for 0.28 V of headroom at ir
xmqi1     vbp    vcp    pi     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmqi0
xmpi0     pi     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ L=16 at 12.5 nA, 64 um2 for match
xmpi1     pi     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmpi0

* cascode bias vcp, 5 nA
xmcv0     vcp    iref   nv     vss  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmci0
xmnv0     nv     iref   vss    vss  sky130_fd_pr__nfet_01v8      w=2     l=8     ad=0.58   as=0.58   pd=2.58   ps=2.58   $ same as xmni0
xmd0      vcp    vcp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=1     l=20    ad=0.29   as=0.29   pd=1.58   ps=1.58   $ high density, puts the units 0.12 V under vdd

* ir, 12.5 nA sourced
xmqr0     ir     vcp    pr     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmqi0
xmpr0     pr     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmpi0

* ifd, 100 nA sourced
xmqf0     ifd    vcp    pf     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmqi0
xmqf1     ifd    vcp    pf     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmqi0
xmqf2     ifd    vcp    pf     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmqi0
xmqf3     ifd    vcp    pf     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmqi0
xmqf4     ifd    vcp    pf     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmqi0
xmqf5     ifd    vcp    pf     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmqi0
xmqf6     ifd    vcp    pf     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmqi0
xmqf7     ifd    vcp    pf     vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmqi0
xmpf0     pf     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmpi0
xmpf1     pf     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmpi0
xmpf2     pf     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmpi0
xmpf3     pf     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmpi0
xmpf4     pf     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmpi0
xmpf5     pf     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmpi0
xmpf6     pf     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmpi0
xmpf7     pf     vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=16    ad=1.16   as=1.16   pd=4.58   ps=4.58   $ same as xmpi0

.ends gibres_bias
