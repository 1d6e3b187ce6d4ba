* ----------------------------------------------------------------------------
* chip.spice  GIBRES levels, fixture and trim for full-chip decks
* ----------------------------------------------------------------------------
* The deck names its supply vsup and its drives drive_p and drive_n, and
* instantiates the device under test as xdut, either gibres or gibres_core
* with the port pairs that its probes open.
.include ../../ip/gibres.spice
.include ../../ip/gibres_core.spice
.include ../../ip/gibres_tune.spice
.include fixture.spice
.include trim_search.spice
.param code=8

* ---- fixture ---------------------------------------------------------------
xio     vdd inp inn outp outn vcm trim3 trim2 trim1 trim0 drive_p drive_n
+       mon_p mon_n gibres_fixture
