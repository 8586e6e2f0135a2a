sar_adc nine-level conversion, slow mode
.param period = 1u
.param fast_level = 0
.param time_step = 10n
.include adc_fixture.inc
.include sar_ctrl_cosim.inc
.include nine_levels.inc
.include nine_level_control.inc
.end
