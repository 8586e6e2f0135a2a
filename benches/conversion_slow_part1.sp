sar_adc nine-level conversion, slow mode, part 1 of 2
* The first five levels, at code centres; part 2 converts the last four beside this run.
.param period = 1u
.param fast_level = 0
.param time_step = 10n
.param levels_run = 5
* slots past levels_run repeat the last level and lie beyond the run's end
.param level_1 = 128
.param level_2 = 12
.param level_3 = 244
.param level_4 = 41
.param level_5 = 215
.param level_6 = 215
.param level_7 = 215
.param level_8 = 215
.param level_9 = 215
.include adc_fixture.inc
.include sar_ctrl_cosim.inc
.include nine_levels.inc
.include nine_level_control.inc
.end
