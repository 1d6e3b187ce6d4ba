* ----------------------------------------------------------------------------
* fixture.spice
* Source impedances, loads and trim pins around GIBRES
* ----------------------------------------------------------------------------
* The trim pins follow vdd through controlled sources, so they ramp with the
* supply. The code comes from the global parameter code.

.subckt gibres_fixture vdd inp inn outp outn vcm trim3 trim2 trim1 trim0
+ drive_p drive_n

* ---- inputs and reference ------------------------------------------------
rsp     drive_p  inp   10k
rsn     drive_n  inn   10k
vref    ref      0     0.8
rref    ref      vcm   10k

* ---- loads ---------------------------------------------------------------
clp     outp     0     2p
cln     outn     0     2p

* ---- trim code -----------------------------------------------------------
etrim3  trim3    0     vdd 0  {floor(code/8)}
etrim2  trim2    0     vdd 0  {floor(code/4) - 2*floor(code/8)}
etrim1  trim1    0     vdd 0  {floor(code/2) - 2*floor(code/4)}
etrim0  trim0    0     vdd 0  {code - 2*floor(code/2)}

.ends gibres_fixture
