* ----------------------------------------------------------------------------
* gibres.spice  GIBRES tuned pseudo-resistor low-pass filter, top level
* ----------------------------------------------------------------------------

.subckt gibres vdd vss inp inn outp outn vcm trim3 trim2 trim1 trim0
+ mon_p mon_n pd

* ---- loops closed --------------------------------------------------------
xcore vdd vss inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd
+     well well mb mb outp outn cmi cmi inp inn          gibres_core

.ends gibres
