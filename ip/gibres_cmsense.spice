* ----------------------------------------------------------------------------
* gibres_cmsense.spice  Output common-mode sense for the CMFB
* ----------------------------------------------------------------------------

.subckt gibres_cmsense a b mid vss

* ---- pseudo-resistors, anti-parallel ----------------------------------------
* The devices are long and narrow so that the capacitors set mid at the signal
* frequencies. A resistive divider of subthreshold devices rectifies the
* swing, and its ripple at twice the signal frequency would modulate every
* array resistor. mid drives only a CMFB gate and capacitors, so the high
* resistance carries no leakage offset.
xpa_out  a    vss  mid  a    sky130_fd_pr__pfet_01v8  w=0.5  l=16  ad=0.145  as=0.145  pd=1.08  ps=1.08  $ W/L 1/32, an eighth of the reference sense
xpa_mid  mid  vss  a    mid  sky130_fd_pr__pfet_01v8  w=0.5  l=16  ad=0.145  as=0.145  pd=1.08  ps=1.08  $ same as xpa_out, well on mid
xpb_out  b    vss  mid  b    sky130_fd_pr__pfet_01v8  w=0.5  l=16  ad=0.145  as=0.145  pd=1.08  ps=1.08  $ same as xpa_out
xpb_mid  mid  vss  b    mid  sky130_fd_pr__pfet_01v8  w=0.5  l=16  ad=0.145  as=0.145  pd=1.08  ps=1.08  $ same as xpa_out, well on mid

* ---- capacitive divider ------------------------------------------------------
* The bottom plate (c1) faces the driven end.
xca1  mid  a  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ divider stays wideband with pF load
xca2  mid  a  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ second unit, corner well below 400 Hz
xcb1  mid  b  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ divider stays wideband with pF load
xcb2  mid  b  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ second unit, corner well below 400 Hz

.ends gibres_cmsense
