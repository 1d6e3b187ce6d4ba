* ----------------------------------------------------------------------------
* gibres_bdpair.spice  Unbalanced bulk-driven pMOS input pair
* ----------------------------------------------------------------------------

.subckt gibres_bdpair wa wb g s da db vss

* Row of 19 tiles, 10 in well wa and 9 in well wb, interleaved so both
* halves share one centroid. Every tile is 80 x 9 um (720 um2) because the
* bulk-referred offset is about four times the tile Vt mismatch. vss is the
* substrate, reached only by the guard ring and the well junctions.
xa1   da g s wa  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ 720 um2 tile, 10 in wa against 9 in wb set V_os
xb1   db g s wb  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1, well wb
xa2   da g s wa  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1
xb2   db g s wb  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1, well wb
xa3   da g s wa  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1
xb3   db g s wb  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1, well wb
xa4   da g s wa  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1
xb4   db g s wb  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1, well wb
xa5   da g s wa  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1
xb5   db g s wb  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1, well wb
xa6   da g s wa  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1
xb6   db g s wb  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1, well wb
xa7   da g s wa  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1
xb7   db g s wb  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1, well wb
xa8   da g s wa  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1
xb8   db g s wb  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1, well wb
xa9   da g s wa  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1
xb9   db g s wb  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1, well wb
xa10  da g s wa  sky130_fd_pr__pfet_01v8  w=80 l=9  ad=23.20 as=23.20 pd=160.58 ps=160.58  $ same as xa1

.ends gibres_bdpair
