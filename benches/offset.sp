sar_adc mid-scale transition, search stopped at each D7 decision
* RST_N cuts every conversion just after D7 is decided, so a step costs four clocks. The run
* pauses at each decision, moves VIN by half the last step and resumes. The first cycle only
* refreshes Cls and is not used. The comparator's output latch holds D7 through the reset.
* Six steps from 16 mV resolve 0.5 mV and reach 31.5 mV either side of VCM.
.param period = 100n
.param fast_level = {vddd}
.include adc_fixture.inc
.include sar_ctrl_cosim.inc

* RST_N is high for the first nanosecond, because the RTL's asynchronous reset acts on its
* falling edge.
Vrst rst_cycles 0 PULSE(0 {vddd} {1.3 * period} {edge} {edge} {3.85 * period - edge} {4 * period})
Vrst_start rst_source rst_cycles PWL(0 {vddd} 1n {vddd} {1n + edge} 0)
Rrst rst_source rst_n 100
Vin vin_source 0 DC {vcm}
Rin vin_source vin 1k

.save v(xadc.comp) v(vcm_source) v(vddd_source)

.control
let period = 100e-9
let steps = 6
let cycles = steps + 1
let k = 1
while k le cycles
  let t = (4 * k + 1.25) * period
  stop when time = $&t
  let k = k + 1
end
let t_end = (4 * cycles + 1.3) * period
tran 1n $&t_end
echo "trtol = $trtol"

let vcm_level = v(vcm_source)[0]
let threshold = v(vddd_source)[0] / 2
let offset = 0
let step = 16e-3
let k = 1
while k le cycles
  let last = length(v(xadc.comp)) - 1
  let decision = v(xadc.comp)[last] gt threshold
  if k gt 1
    echo "d7_$&k = $&decision"
    if decision
      let offset = offset - step
    else
      let offset = offset + step
    end
    let step = step / 2
  end
  let level = vcm_level + offset
  alter vin dc = $&level
  if k lt cycles
    resume
  end
  let k = k + 1
end
let transition_mv = 1000 * offset
echo "transition_mv = $&transition_mv"
.endc
.end
