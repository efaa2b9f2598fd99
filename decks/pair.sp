  let x = balance + {{OUTPUT_SIGN}}*delta
  let dstar = fixed
{{RUN}}
  let unresolved = unresolved + (abs(vfinal - {{MIDDLE}}) lt {{RAIL_BAND}})
  let first_final = vfinal
  let first_level = tlevel
  let first_out = tout
  let first_dout = dout

  * the first output crossing sets the storage-node difference at which every later run is timed
  let need_first = fixed lt 0
  if need_first
    if dout gt 0
      let fixed = dout
      let first_level = tout
      let need_first = 0
    end
  end
  let x = balance - {{OUTPUT_SIGN}}*delta
  let dstar = fixed
{{RUN}}
  let unresolved = unresolved + (abs(vfinal - {{MIDDLE}}) lt {{RAIL_BAND}})
  let second_final = vfinal
  let second_level = tlevel
  let second_out = tout
  let second_dout = dout
  if fixed lt 0
    if dout gt 0
      let fixed = dout
      let second_level = tout
    end
  end
  if need_first
    if fixed gt 0
      let x = balance + {{OUTPUT_SIGN}}*delta
      let dstar = fixed
{{RUN}}
      let first_level = tlevel
      let first_out = tout
      let first_dout = dout
    end
  end
  echo settle first_final[$&k] = $&first_final
  echo settle first_level[$&k] = $&first_level
  echo settle second_final[$&k] = $&second_final
  echo settle second_level[$&k] = $&second_level
  echo settle pair_level[$&k] = $&fixed
  echo settle first_out[$&k] = $&first_out
  echo settle first_dout[$&k] = $&first_dout
  echo settle second_out[$&k] = $&second_out
  echo settle second_dout[$&k] = $&second_dout
