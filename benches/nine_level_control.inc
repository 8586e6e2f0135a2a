* nine-level run and readout, after nine_levels.inc
* The deck sets time_step. The run ends a conversion and a half after its last level.

.csparam period = {period}
.csparam levels_run = {levels_run}
.csparam level_1 = {level_1}
.csparam level_2 = {level_2}
.csparam level_3 = {level_3}
.csparam level_4 = {level_4}
.csparam level_5 = {level_5}
.csparam level_6 = {level_6}
.csparam level_7 = {level_7}
.csparam level_8 = {level_8}
.csparam level_9 = {level_9}
.tran {time_step} {(10 * levels_run + 23.5) * period}

.control
run
echo "trtol = $trtol"
echo "# level code" > codes.txt

* Conversion n ends at the clock edge of (10n + 2.5) periods. The code is read half a period later.
compose levels values $&level_1 $&level_2 $&level_3 $&level_4 $&level_5 $&level_6 $&level_7 $&level_8 $&level_9
let threshold = v(vddd_source)[0] / 2
let n = 1
while n le levels_run + 2
  let t = (10 * n + 3) * period
  meas tran eoc_level find v(eoc) at=$&t
  if n le 2
    echo "eoc_warmup_$&n = $&eoc_level"
  else
    let code = 0
    let bit = 7
    while bit ge 0
      meas tran data_level find v(d$&bit) at=$&t
      let code = code + (data_level gt threshold) * 2^bit
      let bit = bit - 1
    end
    let level = levels[n - 3]
    if eoc_level gt threshold
      echo "$&level $&code" >> codes.txt
    else
      echo "$&level no_eoc" >> codes.txt
    end
  end
  let n = n + 1
end

* lowest A and X once the two dropped conversions have settled the auto-zero
let start = 22.5 * period
meas tran min_a_v min v(xadc.xcore.a) from=$&start
meas tran min_x_v min v(xadc.xcore.x) from=$&start
.endc
