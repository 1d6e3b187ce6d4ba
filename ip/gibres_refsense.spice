* ----------------------------------------------------------------------------
* gibres_refsense.spice  Output common-mode sense for the tuning loop
* ----------------------------------------------------------------------------

.subckt gibres_refsense a b mid vss

* ---- pseudo-resistors, anti-parallel ----------------------------------------
* Each branch has one device with its well on the outer end and one with its
* well on mid. A device whose well sits at the higher end passes only about
* U_T/R while mid is away from its input, so the pair keeps large-signal
* current in both directions and mid follows a ramp of a and b. The pair
* wells draw a few pA, so mid settles below the outputs. It starts at them
* when the precharge ends and must reach that level before the gates are
* released, so the devices are W = 4 um (0.46 mV under the outputs at sf,
* 0 C, with W = 2 um).
xpa_out  a    vss  mid  a    sky130_fd_pr__pfet_01v8  w=4  l=8     ad=1.16  as=1.16  pd=4.58  ps=4.58  $ 5 Mohm (ff_hot) to 180 Mohm (sf_cold), mid settles under the pair wells within the gate hold
xpa_mid  mid  vss  a    mid  sky130_fd_pr__pfet_01v8  w=4  l=8     ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xpa_out, well on mid
xpb_out  b    vss  mid  b    sky130_fd_pr__pfet_01v8  w=4  l=8     ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xpa_out
xpb_mid  mid  vss  b    mid  sky130_fd_pr__pfet_01v8  w=4  l=8     ad=1.16  as=1.16  pd=4.58  ps=4.58  $ same as xpa_out, well on mid

* ---- capacitive divider ------------------------------------------------------
* The bottom plate (c1) faces the driven end.
xca1  mid  a  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ mid follows a start-up swing of the outputs
xca2  mid  a  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ mid follows a start-up swing of the outputs
xcb1  mid  b  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ mid follows a start-up swing of the outputs
xcb2  mid  b  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ mid follows a start-up swing of the outputs

.ends gibres_refsense
