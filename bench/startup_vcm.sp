GIBRES startup_vcm: slave and monitor resistance, vcm rising with the supply
* ----------------------------------------------------------------------------
* startup_vcm.sp  Tuned resistance after a ramp of supply and vcm together
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

* The reference's dc value stays 0.8 V for the trim and the live point.
.control
alter @v.xio.vref[pwl] = [ 0 0 100u 0.8 ]
set startup_stop = 16m
.endc
.include bench/lib/startup_record.spice
.end
