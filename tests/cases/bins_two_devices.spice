* two devices, one repeated
.subckt two a b c
xm1  a b c c  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.6 as=11.6 pd=40.58 ps=40.58
xm2  a b c c  sky130_fd_pr__pfet_01v8  w=40 l=1.5  ad=11.6 as=11.6 pd=40.58 ps=40.58
xm3  a b 0 0  sky130_fd_pr__nfet_01v8  w=2  l=8    ad=0.58 as=0.58 pd=2.58  ps=2.58
.ends two
