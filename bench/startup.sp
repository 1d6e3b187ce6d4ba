GIBRES startup: slave and monitor resistance after a 100 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp  Tuned resistance after a supply ramp, vcm up first
* ----------------------------------------------------------------------------
.include bench/lib/chip.spice

.control
set startup_stop = 8m
.endc
.include bench/lib/startup_record.spice
.end
