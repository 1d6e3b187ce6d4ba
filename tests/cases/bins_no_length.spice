* a device line with no length
.subckt short a b c
xm1  a b c c  sky130_fd_pr__pfet_01v8  w=40  ad=11.6 as=11.6 pd=40.58 ps=40.58
.ends short
