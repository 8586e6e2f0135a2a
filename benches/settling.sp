sar_adc integrator settling after a Vref/4 step, fast bias
.param period = 1u
.param window = 40n
.param fast_level = {vddd}
.include settling.inc
