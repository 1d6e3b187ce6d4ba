GIBRES noise: integrated differential output noise, 1 Hz to 1 kHz
* ----------------------------------------------------------------------------
* noise.sp  Differential output noise from .noise
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* ---- supply and drive ----------------------------------------------------
vsup    vdd      0  dc {vdd}
vdrp    drive_p  0  dc 0.8  ac 1
vdrn    drive_n  0  dc 0.8
vpd     pd       0  dc 0

* ---- device under test ---------------------------------------------------
xdut    vdd 0 inp inn outp outn vcm trim3 trim2 trim1 trim0 mon_p mon_n pd gibres

.control
set wr_singlescale
set wr_vecnames
op
noise v(outp, outn) vdrp dec 40 1 1k
* the integrated-noise plot is the current one after noise
let vn_uv = 1e6*onoise_total
echo "vn_uv = $&vn_uv"
setplot previous
wrdata noise_density.txt onoise_spectrum
.endc
.end
