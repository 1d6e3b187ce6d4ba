* ----------------------------------------------------------------------------
* gibres_cmsense.spice  Output common-mode sense for the CMFB
* ----------------------------------------------------------------------------

.subckt gibres_cmsense a b mid vss

* ---- pseudo-resistors, anti-parallel ----------------------------------------
* A resistive divider of subthreshold devices rectifies the swing, and its
* ripple at twice the signal frequency would modulate every array resistor.
* A branch of one 0.5 um x 16 um device conducted about 33 nS at tt, several
* times the capacitors' admittance at 200 Hz, so its mismatch turned the
* differential swing into a common-mode one, which the array mixed back into
* the second harmonic (about -46 dB in the worst draws). Each branch is a
* stack of four 2 um x 16 um units: 16 times the area and about 8 nS at tt,
* so the capacitors carry most of the signal. mid drives only a CMFB gate and
* capacitors, so the high resistance carries no leakage offset.
xpa_out0  a       vss  pa_o1   a    sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ four in series, about 120 Mohm at tt
xpa_out1  pa_o1   vss  pa_o2   a    sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out0
xpa_out2  pa_o2   vss  pa_o3   a    sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out0
xpa_out3  pa_o3   vss  mid     a    sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out0
xpa_mid0  mid     vss  pa_m1   mid  sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out0, well on mid
xpa_mid1  pa_m1   vss  pa_m2   mid  sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_mid0
xpa_mid2  pa_m2   vss  pa_m3   mid  sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_mid0
xpa_mid3  pa_m3   vss  a       mid  sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_mid0
xpb_out0  b       vss  pb_o1   b    sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out0
xpb_out1  pb_o1   vss  pb_o2   b    sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out0
xpb_out2  pb_o2   vss  pb_o3   b    sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out0
xpb_out3  pb_o3   vss  mid     b    sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_out0
xpb_mid0  mid     vss  pb_m1   mid  sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_mid0
xpb_mid1  pb_m1   vss  pb_m2   mid  sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_mid0
xpb_mid2  pb_m2   vss  pb_m3   mid  sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_mid0
xpb_mid3  pb_m3   vss  b       mid  sky130_fd_pr__pfet_01v8  w=2  l=16  ad=0.58  as=0.58  pd=2.58  ps=2.58  $ same as xpa_mid0

* ---- capacitive divider ------------------------------------------------------
* The bottom plate (c1) faces the driven end.
xca1  mid  a  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ divider stays wideband with pF load
xca2  mid  a  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ second unit
xcb1  mid  b  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ divider stays wideband with pF load
xcb2  mid  b  sky130_fd_pr__cap_mim_m3_1  w=30  l=30  $ second unit

.ends gibres_cmsense
