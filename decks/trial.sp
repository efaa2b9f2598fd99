  alterparam offset = $&x

  * the far run keeps the whole slot; a trial ends once its verdict can no longer change, counted from the later
  * of the timed edge and the end of the constrained ramp
  let stop = far_stop
  if (phase > 0) & (early = 1)
    let moving_end = moving_at + direction*x + moving_ramp
    let reference = (timed_end + moving_end + abs(timed_end - moving_end))/2
    let stop = reference + after
    if stop > far_stop
      let stop = far_stop
    end
  end
  reset
  save {{SAVE}}
  tran $&const.step $&const.stop 0 $&const.largest
{{OUTPUT}}
  let last = length(vout) - 1
  let verdict = 0
  let bad = 0
{{RAILS}}

  * pushout: the output leaves its old level and lands on the expected one, within 10% of the far delay
  if const.mode < 2
    let from = const.t_fix
    if const.mode = 1
      let from = const.t_fix + const.direction*const.x
    end
    meas tran before find vout at=$&from
    let up = const.expect
    let threshold = up*{{OUT_RISE}} + (1 - up)*{{OUT_FALL}}
    let landed = up*(vout[last] gt {{HIGH}}) + (1 - up)*(vout[last] lt {{LOW}})
    let left = up*(before lt threshold) + (1 - up)*(before gt threshold)
    let delay = 0
    if landed*left = 1
      meas tran crossed when vout=$&threshold cross=LAST from=$&from to=$&const.stop
      let delay = crossed - from
      let verdict = 1
      if const.phase > 0
        if const.pass_fail = 0
          let verdict = delay le {{PUSHOUT}}*const.far_delay
        end
      end
    end
    set trial_delay = "$&delay"
  end

  * still: output and storage nodes stay within a tenth of the swing of the far run
  if const.mode = 2
{{EXTREMES}}
    let verdict = 1
    if const.phase > 0
{{COMPARE}}
    end
  end

  * the far run's settling after the timed edge, up to its own constrained edge where that comes later
  if const.phase = 0
{{SETTLE}}
  end

  set trial_verdict = "$&verdict"
  set trial_bad = "$&bad"
  setplot const
  destroy all
  let pass = $trial_verdict
  let bad = $trial_bad
  if phase = 0
    let far_delay = 0
    if mode < 2
      let far_delay = $trial_delay
    end
    if mode = 2
{{KEEP}}
    end
    let after = (mode lt 2)*{{PUSHOUT}}*far_delay + $far_settle
  end
