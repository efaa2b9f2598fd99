* single runs at given offsets: window edges, undisturbed delays and the divergence pair
let k = 0
let unresolved = 0
while k lt runs
  let x = offsets[k]
  let load = loads[k]
  let dstar = levels[k]
  let write = writes[k]
{{RUN}}
  let unresolved = unresolved + (abs(vfinal - {{MIDDLE}}) lt {{RAIL_BAND}})
  echo settle final[$&k] = $r_final
  echo settle out_time[$&k] = $r_tout
  echo settle level_time[$&k] = $r_tlevel
  let k = k + 1
end
echo settle unresolved = $&unresolved
