sar_adc nine-level conversion, fast mode
.param period = 100n
.param fast_level = {vddd}
.param time_step = 2n
.include adc_fixture.inc
.include sar_ctrl_cosim.inc
.include nine_levels.inc
.include nine_level_control.inc
.end
