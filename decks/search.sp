* bisection of one offset a task: x passes above the constraint and fails below it
let task = 0
let phase = 0
let previous = 0
let lo = 0
let hi = 0
let width = 0
let doublings = 0
let steps = 0
let hi_known = 0
let trials = 0
let x = 0
let pass = 0
let plus = -1
let minus = -1
let done = 0
let failed = 0
let clamped = 0
while task < count
  if phase = 0
{{PREFACE}}
{{LOAD}}
    let x = fars[task]
    let plus = -1
    let minus = -1

  end

  * nothing narrower than the narrowest full-swing pulse can be run, and the table cannot lie below it
  if (phase = 5) & (x < xmins[task]) & (floors[task] = 1)
    echo settle minus_below_range[$&task] = 1
    let minus = 0
    let done = 1
  end

  let was = -1
  let bad = 0
  if done = 0
{{TRIAL}}
    let trials = trials + 1
    let was = phase
  end

  * a storage node away from its rail at time zero voids the task's table
  if bad > 0
    echo settle rail_error[$&task] = $&bad
    echo settle rail_level[$&task] = $bad_level
    let was = -1
    let done = 1
    let failed = 1
  end

  * far run: the reference, which must show the expected event
  if was = 0
    if pass = 0
      echo settle far_error[$&task] = 1
      let done = 1
      let failed = 1
    else
      if kinds[task] = 0
        let centre = seeds[task]
        if chains[task] = 1
          let centre = previous
        end
        let lo = centre - halves[task]
        let hi = centre + halves[task]
        if lo < xmins[task]
          let lo = xmins[task]
          let hi = lo + 2*halves[task]
        end
        if hi > xmaxs[task]
          let hi = xmaxs[task]
          let lo = hi - 2*halves[task]
        end
        let width = hi - lo
        let doublings = 0
        let steps = 0
        let hi_known = 0
        let clamped = 0
        let phase = 1
        let x = lo
      else
        let phase = 4
        let x = pluses[task]
        if uppers[task] = 0
          let phase = 5
          let x = minuses[task]
        end
      end
    end
  end

  * low end: must fail, else the bracket moves down by its doubled width
  * a confirmation whose low end passes only shows that this state lies below the earlier value, unless that
  * end is the narrowest pulse, which the floor below settles
  if (was = 1) & (pass = 1) & (confirms[task] = 1) & (lo > xmins[task])
    echo settle below[$&task] = 1
    let hi = lo
    let done = 1
  end
  if (was = 1) & (done = 0)
    if pass = 1
      if lo <= xmins[task]
        if floors[task] = 1
          let hi = lo
          let clamped = 1
          let done = 1
        else
          echo settle bracket_error[$&task] = 1
          let done = 1
          let failed = 1
        end
      else
        if doublings >= {{DOUBLINGS}}
          echo settle bracket_error[$&task] = 1
          let done = 1
          let failed = 1
        else
          let hi = lo
          let hi_known = 1
          let lo = lo - width
          if lo < xmins[task]
            let lo = xmins[task]
          end
          let width = 2*width
          let doublings = doublings + 1
          let x = lo
        end
      end
    else
      if hi_known = 1
        let phase = 3
      else
        let phase = 2
        let x = hi
      end
    end
  end

  * high end: must pass, else the bracket moves up
  if was = 2
    if pass = 0
      if hi >= xmaxs[task]
        echo settle bracket_error[$&task] = 1
        let done = 1
        let failed = 1
      else
        if doublings >= {{DOUBLINGS}}
          echo settle bracket_error[$&task] = 1
          let done = 1
          let failed = 1
        else
          let lo = hi
          let hi = hi + width
          if hi > xmaxs[task]
            let hi = xmaxs[task]
          end
          let width = 2*width
          let doublings = doublings + 1
          let x = hi
        end
      end
    else
      let phase = 3
    end
  end

  * bisection
  if was = 3
    if pass = 1
      let hi = x
    else
      let lo = x
    end
    let steps = steps + 1
  end
  * a bracket of exactly one resolution, as a confirmation sets, ends here whatever its rounding
  if phase = 3
    if done = 0
      if hi - lo <= {{RESOLUTION}}*1.000001
        let done = 1
      else
        if steps >= {{STEPS}}
          let done = 1
        else
          let x = (lo + hi)/2
        end
      end
    end
  end

  * check: the upper offset must pass in every state, the lower one fail in at least one
  if was = 4
    let plus = pass
    if lowers[task] = 0
      let done = 1
    else
      let phase = 5
      let x = minuses[task]
    end
  end
  if was = 5
    let minus = pass
    let done = 1
  end

  if done = 1
    if failed = 0
      if kinds[task] = 0
        echo settle value[$&task] = $&hi
        echo settle low[$&task] = $&lo
        echo settle clamped[$&task] = $&clamped
        echo settle doublings[$&task] = $&doublings
        echo settle steps[$&task] = $&steps
        let previous = hi
      end
    end
    if kinds[task] = 1
      if plus > -1
        echo settle plus[$&task] = $&plus
      end
      if minus > -1
        echo settle minus[$&task] = $&minus
      end
    end
    echo settle trials[$&task] = $&trials
    let trials = 0
    let task = task + 1
    let phase = 0
    let done = 0
    let failed = 0
  end
end
echo settle tasks = $&task
