GIBRES mismatch: resistance difference of two slave resistors
* ----------------------------------------------------------------------------
* mismatch.sp  Two slave resistors at the tuned bias
* ----------------------------------------------------------------------------
* The array is biased at the well and gate voltages that the tuning loop
* settles to at the typical corner. Each resistor is centred on vcm, so the
* common-mode dependence of the devices cancels in the difference.
.param well_v=0.836 vg_v=0.087 vcm_v=0.8

* ---- bias ----------------------------------------------------------------
vwell   well  0  dc {well_v}
vvg     vg    0  dc {vg_v}

* ---- resistor a: r1p, resistor b: r1n -------------------------------------
vap     ap    0  dc {vcm_v + 2.5m}
van     an    0  dc {vcm_v - 2.5m}
vbp     bp    0  dc {vcm_v + 2.5m}
vbn     bn    0  dc {vcm_v - 2.5m}
vrest   rest  0  dc {vcm_v}

xarray  well vg vg rest rest
+       ap an  rest rest  rest rest
+       bp bn  rest rest  rest rest
+       vg vg  vg vg  vg vg
+       rest rest 0                                       gibres_array

.control
op
let ra = 5m/abs(i(vap))
let rb = 5m/abs(i(vbp))
let pair_delta_pct = 100*(ra - rb)/((ra + rb)/2)
let ra_mohm = ra/1e6
echo "ra_mohm = $&ra_mohm"
echo "pair_delta_pct = $&pair_delta_pct"
.endc
.end
