* ----------------------------------------------------------------------------
* gibres_refsense.spice  Output common-mode sense for the tuning loop
* ----------------------------------------------------------------------------

.subckt gibres_refsense a b mid vss

* ---- pseudo-resistors, anti-parallel ----------------------------------------
* Each branch has one device with its well on the outer end and one with its
* well on mid. A device whose well sits at the higher end passes only about
* U_T/R while mid is away from its input, so the pair keeps large-signal
* current in both directions and mid follows a ramp of a and b.
xpa_out  a    vss  mid  a    sky130_fd_pr__pfet_01v8  w=2  l=8     ad=0.58  as=0.58  pd=2.58  ps=2.58  $ 4 to 110 Mohm, keeps the pair leakage offset low
xpa_mid  mid  vss  a    mid  sky130_fd_pr__pfet_01v8  w=2  l=8     ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out, well on mid
xpb_out  b    vss  mid  b    sky130_fd_pr__pfet_01v8  w=2  l=8     ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out
xpb_mid  mid  vss  b    mid  sky130_fd_pr__pfet_01v8  w=2  l=8     ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out, well on mid

* ---- capacitive divider ------------------------------------------------------
* The bottom plate (c1) faces the driven end.
xca1  mid  a  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ mid follows a start-up swing of the outputs
xca2  mid  a  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ mid follows a start-up swing of the outputs
xcb1  mid  b  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ mid follows a start-up swing of the outputs
xcb2  mid  b  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ mid follows a start-up swing of the outputs

.ends gibres_refsense
