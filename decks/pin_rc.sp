* {{TITLE}}
{{MODELS}}
.include "{{NETLIST}}"
.option seed=1
.temp {{TEMPERATURE}}
.option noinit klu method=gear reltol={{RELTOL}} chgtol=1e-18

.param vdd={{VDD}}
.param slot={{SLOT}} step={{STEP}} side_ramp={{SIDE_RAMP}} rdrive={{RESISTOR}}
{{PARAMS}}

* supplies
{{SUPPLIES}}

* inputs, the driven pin through rdrive and the others through 1 ohm
{{SOURCES}}

x0 {{PORTS}} {{CELL}}

* calibration: the driven pin's step through the same resistor into a linear capacitor
{{CALIBRATION_SOURCE}}
r_calibration step calibration {rdrive}
c_calibration calibration 0 {{CALIBRATION}}

.control
setplot const
{{VECTORS}}
let point = 0
while point < count
  let rise_at = rise_starts[point]
  let rise_end = rise_ends[point]
  let fall_at = fall_starts[point]
  let fall_end = fall_ends[point]
{{SELECT}}
{{ALTER}}
  reset
  tran {{PRINT_STEP}} {{STOP}} 0 {{LARGEST_STEP}}

{{PIN}}
  meas tran t_step_rise when v(step)={{RISE_LEVEL}} rise=1 from=$&const.rise_at to=$&const.rise_end
  meas tran t_pin_rise when vpin={{RISE_LEVEL}} rise=1 from=$&const.rise_at to=$&const.rise_end
  meas tran t_calibration_rise when v(calibration)={{RISE_LEVEL}} rise=1 from=$&const.rise_at to=$&const.rise_end
  meas tran t_step_fall when v(step)={{FALL_LEVEL}} fall=1 from=$&const.fall_at to=$&const.fall_end
  meas tran t_pin_fall when vpin={{FALL_LEVEL}} fall=1 from=$&const.fall_at to=$&const.fall_end
  meas tran t_calibration_fall when v(calibration)={{FALL_LEVEL}} fall=1 from=$&const.fall_at to=$&const.fall_end
  let pin_rise = t_pin_rise - t_step_rise
  let calibration_rise = t_calibration_rise - t_step_rise
  let pin_fall = t_pin_fall - t_step_fall
  let calibration_fall = t_calibration_fall - t_step_fall
  echo settle pin_rise[$&const.point] = $&pin_rise
  echo settle calibration_rise[$&const.point] = $&calibration_rise
  echo settle pin_fall[$&const.point] = $&pin_fall
  echo settle calibration_fall[$&const.point] = $&calibration_fall

  setplot const
  let point = point + 1
end
echo settle points = $&point
.endc
.end
