  alterparam offset = $&x
  reset
  save {{SAVE}}
  tran $&const.step $&const.stop 0 $&const.largest
{{OUTPUT}}
  let last = length(vout) - 1
  let verdict = 0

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

  set trial_verdict = "$&verdict"
  setplot const
  destroy all
  let pass = $trial_verdict
  if phase = 0
    if mode < 2
      let far_delay = $trial_delay
    end
    if mode = 2
{{KEEP}}
    end
  end
