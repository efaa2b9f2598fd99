  set offset_text = "$&x"
  let coarse = $offset_text
  let resid = x - coarse
  alterparam coarse = $offset_text
  alterparam resid = $&resid
  alterparam load = $&load
  reset
  save v({{OUTPUT}}) v({{NODE_A}}) v({{NODE_B}})
  tran {{STEP}} $&const.stop 0 $&const.largest
  let vout = v({{OUTPUT}})
  let adm = abs(v({{NODE_A}}) - v({{NODE_B}}))
  let last = length(vout) - 1
  meas tran vclose find vout at=$&const.t_close
  let vfinal = vout[last]
  let afinal = adm[last]
  let tout = -1
  let dout = -1
  if ((vclose - {{THRESHOLD}})*(vfinal - {{THRESHOLD}})) lt 0
    meas tran tcross when vout={{THRESHOLD}} cross=last
    meas tran dcross find adm at=$&tcross
    let tout = tcross - const.t_close
    let dout = dcross
  end
  let tlevel = -1
  if const.dstar gt 0
    if afinal gt const.dstar
      meas tran tdelta when adm=$&const.dstar cross=last
      let tlevel = tdelta - const.t_close
    end
  end
{{WRITE}}
  set r_final = "$&vfinal"
  set r_afinal = "$&afinal"
  set r_tout = "$&tout"
  set r_dout = "$&dout"
  set r_tlevel = "$&tlevel"
  setplot const
  destroy all
  let vfinal = $r_final
  let afinal = $r_afinal
  let tout = $r_tout
  let dout = $r_dout
  let tlevel = $r_tlevel
