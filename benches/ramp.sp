annex-dial whole-circuit conversion for the ramp
* ----------------------------------------------------------------------------
* ramp.sp    first conversion after reset, judged on its code
* ----------------------------------------------------------------------------

* The converted sample is the first after reset, so the bootstrap charge
* that reset leaves behind is what this run uses. The run ends 10 ns after
* the latest DONE that the conversion-time limit allows.
.param prev_frac = {vin_frac}
.param stop_time = {first_edge + 360n}

.include conversion.spice

.end
