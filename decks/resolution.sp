* pairs either side of the balance
let k = 0
let unresolved = 0
while k lt pairs
  let delta = deltas[k]
  let load = loads[k]
{{PAIR}}
  let k = k + 1
end
echo settle unresolved = $&unresolved
