* undisturbed run, with the data far ahead of the edge
let x = {{FAR}}
{{RUN}}
echo settle undisturbed_final = $r_final
echo settle undisturbed = $r_tout
echo settle undisturbed_difference = $r_afinal

* ends of the bracket, widened outwards while they settle alike
let lo = {{LOW}}
let hi = {{HIGH}}
let x = lo
{{RUN}}
let lo_early = (vfinal gt {{MIDDLE}}) eq {{EARLY_HIGH}}
let unresolved = abs(vfinal - {{MIDDLE}}) lt {{RAIL_BAND}}
let x = hi
{{RUN}}
let hi_early = (vfinal gt {{MIDDLE}}) eq {{EARLY_HIGH}}
let unresolved = unresolved + (abs(vfinal - {{MIDDLE}}) lt {{RAIL_BAND}})
let doublings = 0
while (lo_early eq hi_early) & (doublings lt {{DOUBLINGS}})
  let width = hi - lo
  if lo_early
    let hi = lo
    let lo = lo - 2*width
    let x = lo
{{RUN}}
    let lo_early = (vfinal gt {{MIDDLE}}) eq {{EARLY_HIGH}}
  else
    let lo = hi
    let hi = hi + 2*width
    let x = hi
{{RUN}}
    let hi_early = (vfinal gt {{MIDDLE}}) eq {{EARLY_HIGH}}
  end
  let unresolved = unresolved + (abs(vfinal - {{MIDDLE}}) lt {{RAIL_BAND}})
  let doublings = doublings + 1
end
echo settle doublings = $&doublings
let agree = lo_early eq hi_early
echo settle ends_agree = $&agree

* bisection on the final value of the output
let steps = 0
let width = hi - lo
let enough = {{RESOLUTION}} + {{RELATIVE}}*abs((lo + hi)/2 - {{ORIGIN}})
while (agree eq 0) & (steps lt {{STEPS}}) & (width gt enough)
  let x = (lo + hi)/2
{{RUN}}
  let unresolved = unresolved + (abs(vfinal - {{MIDDLE}}) lt {{RAIL_BAND}})
  if (vfinal gt {{MIDDLE}}) eq {{EARLY_HIGH}}
    let hi = x
  else
    let lo = x
  end
  let steps = steps + 1
  let width = hi - lo
  let enough = {{RESOLUTION}} + {{RELATIVE}}*abs((lo + hi)/2 - {{ORIGIN}})
end
let balance = (lo + hi)/2
set balance_text = "$&balance"
let balance_coarse = $balance_text
let balance_resid = balance - balance_coarse
echo settle steps = $&steps
echo settle bracket = $&width
echo settle balance_coarse = $balance_text
echo settle balance_resid = $&balance_resid

* pairs either side of the balance, by decades
let k = 0
while (agree eq 0) & (k lt pairs)
  let delta = deltas[k]
{{PAIR}}
  let k = k + 1
end
echo settle unresolved = $&unresolved
