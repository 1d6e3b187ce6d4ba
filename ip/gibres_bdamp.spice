* ----------------------------------------------------------------------------
* gibres_bdamp.spice  Two-stage Miller op-amp around external pair
* ----------------------------------------------------------------------------

.subckt gibres_bdamp vdd vss dm dp s g out ibias nbias

* ---- pMOS bias, tail and second-stage load ---------------------------------
xpd    ibias ibias vdd vdd  sky130_fd_pr__pfet_01v8  w=4  l=10  ad=1.16 as=1.16 pd=4.58 ps=4.58  $ bias diode, L=10 for output resistance at 20 nA
xpt    s     ibias vdd vdd  sky130_fd_pr__pfet_01v8  w=4  l=10  ad=1.16 as=1.16 pd=4.58 ps=4.58  $ tail, 20 nA copy of ioa1
xpl1   out   ibias vdd vdd  sky130_fd_pr__pfet_01v8  w=4  l=10  ad=1.16 as=1.16 pd=4.58 ps=4.58  $ stage-2 load, three units give 60 nA
xpl2   out   ibias vdd vdd  sky130_fd_pr__pfet_01v8  w=4  l=10  ad=1.16 as=1.16 pd=4.58 ps=4.58  $ same as xpl1
xpl3   out   ibias vdd vdd  sky130_fd_pr__pfet_01v8  w=4  l=10  ad=1.16 as=1.16 pd=4.58 ps=4.58  $ same as xpl1

* ---- nMOS mirror load ------------------------------------------------------
* Four tiles a side in ABBA order. The mirror Vt mismatch reaches the input
* about four times larger through the weak bulk gain, so the tiles are large.
xnm1   dm dm vss vss  sky130_fd_pr__nfet_01v8  w=36 l=20  ad=10.44 as=10.44 pd=36.58 ps=36.58  $ 720 um2 mirror tile, its mismatch is magnified through the bulk gain
xnp1   dp dm vss vss  sky130_fd_pr__nfet_01v8  w=36 l=20  ad=10.44 as=10.44 pd=36.58 ps=36.58  $ same as xnm1
xnp2   dp dm vss vss  sky130_fd_pr__nfet_01v8  w=36 l=20  ad=10.44 as=10.44 pd=36.58 ps=36.58  $ same as xnm1
xnm2   dm dm vss vss  sky130_fd_pr__nfet_01v8  w=36 l=20  ad=10.44 as=10.44 pd=36.58 ps=36.58  $ same as xnm1
xnm3   dm dm vss vss  sky130_fd_pr__nfet_01v8  w=36 l=20  ad=10.44 as=10.44 pd=36.58 ps=36.58  $ same as xnm1
xnp3   dp dm vss vss  sky130_fd_pr__nfet_01v8  w=36 l=20  ad=10.44 as=10.44 pd=36.58 ps=36.58  $ same as xnm1
xnp4   dp dm vss vss  sky130_fd_pr__nfet_01v8  w=36 l=20  ad=10.44 as=10.44 pd=36.58 ps=36.58  $ same as xnm1
xnm4   dm dm vss vss  sky130_fd_pr__nfet_01v8  w=36 l=20  ad=10.44 as=10.44 pd=36.58 ps=36.58  $ same as xnm1

* ---- stage-1 pull-downs ----------------------------------------------------
* A well far under s forward-biases the pair's source junctions, which take
* the whole tail, and dp then floats at pA. These equal sinks pull dp low in
* that case, so stage 2 lets go and the loop recovers. Being equal on both
* sides, they cancel through the mirror in normal operation. Their mismatch
* reaches the bulk-driven input as an offset, so each is a stack of four long
* units: a single 0.42 um x 16 um device gave 0.6 mV of the 0.9 mV sigma.
xld0   dm   nbias ld1 vss  sky130_fd_pr__nfet_01v8  w=2 l=19  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four in series sink 0.65 nA at every corner, above the pair's drain leakage at 70 C
xld1   ld1  nbias ld2 vss  sky130_fd_pr__nfet_01v8  w=2 l=19  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xld0
xld2   ld2  nbias ld3 vss  sky130_fd_pr__nfet_01v8  w=2 l=19  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xld0
xld3   ld3  nbias vss vss  sky130_fd_pr__nfet_01v8  w=2 l=19  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xld0
xlp0   dp   nbias lp1 vss  sky130_fd_pr__nfet_01v8  w=2 l=19  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xld0
xlp1   lp1  nbias lp2 vss  sky130_fd_pr__nfet_01v8  w=2 l=19  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xld0
xlp2   lp2  nbias lp3 vss  sky130_fd_pr__nfet_01v8  w=2 l=19  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xld0
xlp3   lp3  nbias vss vss  sky130_fd_pr__nfet_01v8  w=2 l=19  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xld0

* ---- second stage ----------------------------------------------------------
* Sized so that dp matches dm at the stage-2 current. Any difference appears
* as an input offset, which is added in OA1 and subtracted in OA2 and so moves
* the master off vcms.
xn2    n2 dp vss vss  sky130_fd_pr__nfet_01v8  w=210 l=2.5 ad=60.90 as=60.90 pd=210.58 ps=210.58  $ W set so dp sits at dm at the stage-2 current

* The cascode takes its gate from the nMOS mirror gate of the bias block, so
* the sink stops near 200 nA however hard stage 1 drives xn2. A small clamp
* can then hold the well during start-up.
xnc    out nbias n2 vss  sky130_fd_pr__nfet_01v8  w=40 l=4   ad=11.60 as=11.60 pd=40.58  ps=40.58   $ 40 bias units of 2/8, sink limit near 200 nA

* ---- Miller capacitor ------------------------------------------------------
* One capacitor sets the well loop near 800 Hz, which halves the time the well
* takes to climb from the clamp. OA2 adds its own capacitors in gibres_tune.
xcc1   dp out  sky130_fd_pr__cap_mim_m3_1  w=30 l=30  $ 1.8 pF, well loop near 800 Hz with about 80 deg

* ---- pair gate tie ---------------------------------------------------------
* The pair gate sits at vss through this always-on device, which keeps g a
* separate net for layout while drawing no current.
xng    g vdd vss vss  sky130_fd_pr__nfet_01v8  w=1  l=1   ad=0.29 as=0.29 pd=1.58 ps=1.58  $ always on, holds g at vss with no current

.ends gibres_bdamp
