sar_adc nine-level conversion, slow mode, part 2 of 2
* The last four levels, at code centres, after two dropped conversions of their own.
.param period = 1u
.param fast_level = 0
.param time_step = 10n
.param levels_run = 4
* slots past levels_run repeat the last level and lie beyond the run's end
.param level_1 = 70
.param level_2 = 186
.param level_3 = 99
.param level_4 = 157
.param level_5 = 157
.param level_6 = 157
.param level_7 = 157
.param level_8 = 157
.param level_9 = 157
.include adc_fixture.inc
.include sar_ctrl_cosim.inc
.include nine_levels.inc
.include nine_level_control.inc
.end
