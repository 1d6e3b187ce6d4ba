* ----------------------------------------------------------------------------
* fixture.spice  Source impedances, loads, monitor and trim pins around GIBRES
* ----------------------------------------------------------------------------
* The trim pins follow vdd, so they ramp with the supply. The code is the
* voltage of node code, set by vcode from the global parameter code, so a
* dc sweep of v.xio.vcode steps through the codes.

.subckt gibres_fixture vdd inp inn outp outn vcm trim3 trim2 trim1 trim0
+ drive_p drive_n mon_p mon_n

* ---- inputs and reference ------------------------------------------------
rsp     drive_p  inp   10k
rsn     drive_n  inn   10k
vref    ref      0     0.8
rref    ref      vcm   10k

* ---- monitor, tied to vcm in use -----------------------------------------
vmonp   mon_p    vcm   dc 0
vmonn   mon_n    vcm   dc 0

* ---- loads ---------------------------------------------------------------
clp     outp     0     2p
cln     outn     0     2p

* ---- trim code -----------------------------------------------------------
vcode   code     0     dc {code}
btrim3  trim3    0     v = v(vdd)*floor((v(code) + 0.25)/8)
btrim2  trim2    0     v = v(vdd)*(floor((v(code) + 0.25)/4) - 2*floor((v(code) + 0.25)/8))
btrim1  trim1    0     v = v(vdd)*(floor((v(code) + 0.25)/2) - 2*floor((v(code) + 0.25)/4))
btrim0  trim0    0     v = v(vdd)*(floor(v(code) + 0.25) - 2*floor((v(code) + 0.25)/2))

.ends gibres_fixture
