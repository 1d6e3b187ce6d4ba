* ----------------------------------------------------------------------------
* gibres_ptat.spice  Trimmed subthreshold PTAT current reference
* ----------------------------------------------------------------------------

.subckt gibres_ptat vdd vss trim3 trim2 trim1 trim0 pd iref

* pMOS mirror
* The lvt pfet is used because the standard pfet needs about 1 V of gate drive at 50 nA.
xmp3     vbp     vbp     vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=4     l=20    ad=1.16    as=1.16    pd=4.58    ps=4.58    $ L=20 for supply rejection
xmp4     vbn     vbp     vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=4     l=20    ad=1.16    as=1.16    pd=4.58    ps=4.58    $ same as xmp3
xmp5     iref    vbp     vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=4     l=20    ad=1.16    as=1.16    pd=4.58    ps=4.58    $ same as xmp3

* nMOS pair, K = 8
xmn1     vbn     vbn     vss     vss   sky130_fd_pr__nfet_01v8      w=8     l=4     ad=2.32    as=2.32    pd=8.58    ps=8.58    $ W/L=2 keeps 50 nA in weak inversion, 32 um2 for offset
xmn2_0   vbp     vbn     rt      vss   sky130_fd_pr__nfet_01v8      w=8     l=4     ad=2.32    as=2.32    pd=8.58    ps=8.58    $ K unit, same as xmn1
xmn2_1   vbp     vbn     rt      vss   sky130_fd_pr__nfet_01v8      w=8     l=4     ad=2.32    as=2.32    pd=8.58    ps=8.58    $ K unit, same as xmn1
xmn2_2   vbp     vbn     rt      vss   sky130_fd_pr__nfet_01v8      w=8     l=4     ad=2.32    as=2.32    pd=8.58    ps=8.58    $ K unit, same as xmn1
xmn2_3   vbp     vbn     rt      vss   sky130_fd_pr__nfet_01v8      w=8     l=4     ad=2.32    as=2.32    pd=8.58    ps=8.58    $ K unit, same as xmn1
xmn2_4   vbp     vbn     rt      vss   sky130_fd_pr__nfet_01v8      w=8     l=4     ad=2.32    as=2.32    pd=8.58    ps=8.58    $ K unit, same as xmn1
xmn2_5   vbp     vbn     rt      vss   sky130_fd_pr__nfet_01v8      w=8     l=4     ad=2.32    as=2.32    pd=8.58    ps=8.58    $ K unit, same as xmn1
xmn2_6   vbp     vbn     rt      vss   sky130_fd_pr__nfet_01v8      w=8     l=4     ad=2.32    as=2.32    pd=8.58    ps=8.58    $ K unit, same as xmn1
xmn2_7   vbp     vbn     rt      vss   sky130_fd_pr__nfet_01v8      w=8     l=4     ad=2.32    as=2.32    pd=8.58    ps=8.58    $ K unit, same as xmn1

* R_T fixed part
* The fixed part is n+ diffusion (tc1 1.42e-3/K against 0.51e-3/K for the poly), so
* R_T rises about 0.7e-3/K faster than poly alone near the middle code. That cancels
* the fall of V_os/V_PTAT, which left the tuned resistance 4.4 % lower at 70 C than
* at 0 C.
xrb0    rt      rb1     vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb1    rb1     rb2     vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb2    rb2     rb3     vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb3    rb3     rb4     vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb4    rb4     rb5     vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb5    rb5     rb6     vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb6    rb6     rb7     vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb7    rb7     rb8     vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb8    rb8     rb9     vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb9    rb9     rb10    vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb10   rb10    rb11    vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb11   rb11    rb12    vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb12   rb12    rb13    vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb13   rb13    rb14    vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb14   rb14    rb15    vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb15   rb15    rb16    vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb16   rb16    rb17    vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C
xrb17   rb17    t0      vss   sky130_fd_pr__res_generic_nd w=0.42  l=193    $ 22 LSB in 18 units, 53.0 kohm each at 27 C

* R_T trim segments
* Bits 0 to 2 add 1, 2 and 4 LSB to 22. Bit 3 switches in a second string of
* 8 LSB with its own 0.36, 0.73 and 1.45 LSB segments on bits 0 to 2, so it
* multiplies R_T by 30/22 whatever the lower bits. A step is then at most
* 1/22 of R_T (4.5 %) at any code, against 1/17 (5.9 %) with four binary
* segments over about the same range (1.80:1). The segments sit next to vss,
* so every switch has the full gate drive. A switch is on when its bit is low,
* which makes R_T rise with the code.
xrs0_0   t0      t1      vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB, 43.4 kohm
xms0     t0      trimb0  t1      vss   sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=4.58    ps=4.58    $ Ron 0.3 kohm to 0.45 kohm, 1 % of the LSB
xrs1_0   t1      s1_1    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB
xrs1_1   s1_1    t2      vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB
xms1     t1      trimb1  t2      vss   sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=4.58    ps=4.58    $ same as xms0
xrs2_0   t2      s2_1    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB
xrs2_1   s2_1    s2_2    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB
xrs2_2   s2_2    s2_3    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB
xrs2_3   s2_3    t3      vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB
xms2     t2      trimb2  t3      vss   sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=4.58    ps=4.58    $ same as xms0
xrs3_0   t3      s3_1    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB, 8 LSB fixed part of the bit-3 string
xrs3_1   s3_1    s3_2    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB, 8 LSB fixed part of the bit-3 string
xrs3_2   s3_2    s3_3    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB, 8 LSB fixed part of the bit-3 string
xrs3_3   s3_3    s3_4    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB, 8 LSB fixed part of the bit-3 string
xrs3_4   s3_4    s3_5    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB, 8 LSB fixed part of the bit-3 string
xrs3_5   s3_5    s3_6    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB, 8 LSB fixed part of the bit-3 string
xrs3_6   s3_6    s3_7    vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB, 8 LSB fixed part of the bit-3 string
xrs3_7   s3_7    u0      vss   sky130_fd_pr__res_high_po w=0.69  l=91     $ one LSB, 8 LSB fixed part of the bit-3 string
xru0     u0      u1      vss   sky130_fd_pr__res_high_po w=0.69  l=33     $ 8/22 LSB
xmsb0    u0      trimb0  u1      vss   sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=4.58    ps=4.58    $ same as xms0, 3 % of this segment
xru1     u1      u2      vss   sky130_fd_pr__res_high_po w=0.69  l=66     $ 16/22 LSB
xmsb1    u1      trimb1  u2      vss   sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=4.58    ps=4.58    $ same as xms0
xru2     u2      vss     vss   sky130_fd_pr__res_high_po w=0.69  l=132    $ 32/22 LSB
xmsb2    u2      trimb2  vss     vss   sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=4.58    ps=4.58    $ same as xms0
xms3     t3      trimb3  vss     vss   sky130_fd_pr__nfet_01v8      w=4     l=0.15  ad=1.16    as=1.16    pd=4.58    ps=4.58    $ shorts the bit-3 string, same as xms0

* trim inverters
xmip0    trimb0  trim0   vdd     vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1       ps=1       $ minimum, standard Vt for low leakage
xmin0    trimb0  trim0   vss     vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1       ps=1       $ minimum
xmip1    trimb1  trim1   vdd     vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1       ps=1       $ minimum, standard Vt for low leakage
xmin1    trimb1  trim1   vss     vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1       ps=1       $ minimum
xmip2    trimb2  trim2   vdd     vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1       ps=1       $ minimum, standard Vt for low leakage
xmin2    trimb2  trim2   vss     vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1       ps=1       $ minimum
xmip3    trimb3  trim3   vdd     vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1       ps=1       $ minimum, standard Vt for low leakage
xmin3    trimb3  trim3   vss     vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1       ps=1       $ minimum

* start-up
* A stack that is on while pd is low pulls kick up, and xmss holds it low once
* vbn is up. A stack gated by vbn carried about 1 pA at ss, 0 C, too little for
* a DC solution without ngspice's transient fallback.
xmsu0    pull1   pd      vdd     vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1       ps=1       $ eight L=19.9 in series, 3 nA to 17 nA, opened by pd
xmsu1    pull2   vss     pull1   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1       ps=1       $ eight L=19.9 in series, 3 nA to 17 nA
xmsu2    pull3   vss     pull2   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1       ps=1       $ eight L=19.9 in series, 3 nA to 17 nA
xmsu3    pull4   vss     pull3   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1       ps=1       $ eight L=19.9 in series, 3 nA to 17 nA
xmsu4    pull5   vss     pull4   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1       ps=1       $ eight L=19.9 in series, 3 nA to 17 nA
xmsu5    pull6   vss     pull5   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1       ps=1       $ eight L=19.9 in series, 3 nA to 17 nA
xmsu6    pull7   vss     pull6   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1       ps=1       $ eight L=19.9 in series, 3 nA to 17 nA
xmsu7    kick    vss     pull7   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=19.9  ad=0.1218  as=0.1218  pd=1       ps=1       $ eight L=19.9 in series, 3 nA to 17 nA
xmss     kick    vbn     vss     vss   sky130_fd_pr__nfet_01v8      w=8     l=1     ad=2.32    as=2.32    pd=8.58    ps=8.58    $ W/L=8 sinks several times the stack at the lowest vbn
xmsj     vbp     kick    vss     vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1       ps=1       $ L=1 limits the start-up kick

* ---- power-down ------------------------------------------------------------
* pd opens the start-up stack at its top device, holds kick and vbn low and
* vbp high, and pulls iref to vss, so every mirror of the bias is fully off.
xmpdi    pdb     pd      vdd     vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1       ps=1       $ minimum, standard Vt for low leakage
xmpdn    pdb     pd      vss     vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1       ps=1       $ minimum
xmofp    vbp     pdb     vdd     vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1       ps=1       $ standard Vt, leaks pA into vbp in use
xmofn    vbn     pd      vss     vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1       ps=1       $ standard Vt, leaks pA out of vbn in use
xmofk    kick    pd      vss     vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1       ps=1       $ kick stays low while the stack is open
xmofr    iref    pd      vss     vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1       ps=1       $ bias mirrors fully off

.ends gibres_ptat
