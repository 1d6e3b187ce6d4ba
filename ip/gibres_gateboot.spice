* ----------------------------------------------------------------------------
* gibres_gateboot.spice  Gate bootstrap of one array resistor
* ----------------------------------------------------------------------------

.subckt gibres_gateboot a b g vg vb hold vss

* ---- coupling to the mean of the ends ----------------------------------------
* Equal capacitors from both ends make g follow (a + b)/2 at signal
* frequencies, so the resistor's conductance no longer moves with its own
* common mode. The midpoint would rectify the swing across the resistor. The
* bottom plate (c1) faces the driven end.
xca  g  a  sky130_fd_pr__cap_mim_m3_1  w=22  l=22  $ about 1 pF, gate follows the mean with a gain near 0.9
xcb  g  b  sky130_fd_pr__cap_mim_m3_1  w=22  l=22  $ same as xca

* ---- DC level ----------------------------------------------------------------
* g rests at vg through a subthreshold device whose gate vb sits one bias
* diode above vg, so its channel is a PTAT current over U_T, 0.7 Gohm to
* 1.1 Gohm over the corners, and g follows its ends above about 80 Hz.
* Junction leakage leaves g up to 0.6 mV under vg at 70 C, the same in
* every cell, which the monitor's own cell keeps out of the trim.
xbias  g  vb   vg  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=16  ad=0.1218 as=0.1218 pd=1    ps=1     $ narrow, about 1 nS at V_DS = 0

* ---- reset -------------------------------------------------------------------
* g is tied to vg until the tuning loops have settled after power-on or
* power-down, so the ends' start-up swing leaves no charge behind that the
* slow channel above would take several ms to drain.
xrst   g  hold vg   vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=1   ad=0.29   as=0.29   pd=1.58 ps=1.58  $ off with V_DS near 0, holds no offset

.ends gibres_gateboot
