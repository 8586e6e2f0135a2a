sar_adc integrator settling after a Vref/4 step, slow bias
* Slow mode has ten times the clock period, so the error is read ten times later.
.param period = 2u
.param window = 400n
.param fast_level = 0
.include settling.inc
