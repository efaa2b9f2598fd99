setplot const
{{VECTORS}}
let point = 0
while point < count
  let stop = stops[point]
  let step = steps[point]
  let largest = largests[point]
  let rise_at = rise_starts[point]
  let rise_end = rise_ends[point]
  let fall_at = fall_starts[point]
  let fall_end = fall_ends[point]
  let rise_in = rise_inputs[point]
  let fall_in = fall_inputs[point]
  let rise_on = rise_timed[point]
  let fall_on = fall_timed[point]
  let kind = kinds[point]
{{SELECT}}
{{LOAD}}
  reset
  tran $&step $&stop 0 $&largest

  * related pin, turned so that the timed edge always rises
{{INPUT}}
  let rin = const.rise_in*vin + (1 - const.rise_in)*({{VDD}} - vin)
  let fin = const.fall_in*vin + (1 - const.fall_in)*({{VDD}} - vin)

  if const.kind = 0
{{OUTPUT}}
    if const.rise_on = 1
      meas tran t_in_rise when rin={{IN_RISE}} rise=1 from=$&const.rise_at to=$&const.rise_end
      meas tran t_out_rise when vout={{OUT_RISE}} rise=1 from=$&const.rise_at to=$&const.rise_end
      meas tran t_low_rise when vout={{LOW_RISE}} rise=1 from=$&const.rise_at to=$&const.rise_end
      meas tran t_high_rise when vout={{HIGH_RISE}} rise=1 from=$&const.rise_at to=$&const.rise_end
      let cell_rise = t_out_rise - t_in_rise
      let rise_transition = (t_high_rise - t_low_rise)/{{DERATE}}
      echo settle cell_rise[$&const.point] = $&cell_rise
      echo settle rise_transition[$&const.point] = $&rise_transition
    end
    if const.fall_on = 1
      meas tran t_in_fall when fin={{IN_FALL}} rise=1 from=$&const.fall_at to=$&const.fall_end
      meas tran t_out_fall when vout={{OUT_FALL}} fall=1 from=$&const.fall_at to=$&const.fall_end
      meas tran t_high_fall when vout={{HIGH_FALL}} fall=1 from=$&const.fall_at to=$&const.fall_end
      meas tran t_low_fall when vout={{LOW_FALL}} fall=1 from=$&const.fall_at to=$&const.fall_end
      let cell_fall = t_out_fall - t_in_fall
      let fall_transition = (t_low_fall - t_high_fall)/{{DERATE}}
      echo settle cell_fall[$&const.point] = $&cell_fall
      echo settle fall_transition[$&const.point] = $&fall_transition
    end
  else
{{CURRENT}}
    meas tran q_rise integ iin from=$&const.rise_at to=$&const.rise_end
    meas tran q_fall integ iin from=$&const.fall_at to=$&const.fall_end
    echo settle rise_charge[$&const.point] = $&q_rise
    echo settle fall_charge[$&const.point] = $&q_fall
  end
  echo settle finished[$&const.point] = 1

  * each tran leaves a plot behind, about 4 MB a point on dfrtp_4, so the finished one is dropped
  setplot const
  destroy all
  let point = point + 1
end
echo settle points = $&point
