* bias search: secant on ln Ic, the first step on the device's own gm
set ok = 0
set steps = 0
set lnprev = 0
set vprev = 0
while $steps < {max_steps}
  destroy all
  alter vb dc = $vbe
  op
  let ic = -vc#branch
  if ic <= 0
    break
  end
  let err = abs(ic/$target - 1)
  let stepsnext = $steps + 1
  set steps = "$&stepsnext"
  if err < {rel_tol}
    set ok = 1
    break
  end
  if $steps = 1
    let slope = @{gm_param}/ic
  else
    let slope = (ln(ic) - $lnprev)/($vbe - $vprev)
  end
  if slope <= 0
    break
  end
  let lnic = ln(ic)
  set lnprev = "$&lnic"
  set vprev = $vbe
  let dv = (ln($target) - ln(ic))/slope
  if dv > {max_step}
    let dv = {max_step}
  end
  if dv < -{max_step}
    let dv = -{max_step}
  end
  let vnext = $vbe + dv
  if vnext > {vbe_limit}
    break
  end
  set vbe = "$&vnext"
end
