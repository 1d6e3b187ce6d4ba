* ----------------------------------------------------------------------------
* slave_probe.spice  Copy of one slave resistor at another's bias
* ----------------------------------------------------------------------------
* The copy takes the gate, the well and the mean of the ends of a slave in
* the chip through ideal sources and reads its own resistance with 2.5 mV
* across, the in-situ drive of each slave. It loads none of those nodes.

.subckt gibres_slave_probe a b g well
bgate   gate   0      v = v(g)
bwell   nwell  0      v = v(well)
bhigh   high   0      v = (v(a) + v(b))/2 + 1.25m
blow    low    0      v = (v(a) + v(b))/2 - 1.25m
vmeas   high   top    dc 0
xqa     mid    gate   top   nwell  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
xqb     low    gate   mid   nwell  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.60 as=11.60 pd=80.58 ps=80.58
.ends gibres_slave_probe
