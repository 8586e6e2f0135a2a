sar_adc nine-level conversion, fast mode
* All nine levels in one run, at code centres.
.param period = 100n
.param fast_level = {vddd}
.param time_step = 2n
.param levels_run = 9
.param level_1 = 128
.param level_2 = 12
.param level_3 = 244
.param level_4 = 41
.param level_5 = 215
.param level_6 = 70
.param level_7 = 186
.param level_8 = 99
.param level_9 = 157
.include adc_fixture.inc
.include sar_ctrl_cosim.inc
.include nine_levels.inc
.include nine_level_control.inc
.end
