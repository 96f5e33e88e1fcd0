* THEX playback, VBIC: {device} at {corner}, self-heating on, {count} bias points
.include {header}
.include {netlist}
vc c 0 dc 1.0 ac 0
vb b 0 dc {vbe_start} ac 0
ve e 0 dc 0
vs s 0 dc 0
xdut c b e s {device}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* points, sorted by vce; fresh marks the first point at each vce
set indices = ( {indices} )
set vces = ( {vces} )
set targets = ( {targets} )
set fresh = ( {fresh} )
set n = 1
set vguess = {vbe_start}
set vbe = {vbe_start}
while $n <= {count}
  set k = $indices[$n]
  set vce = $vces[$n]
  set target = $targets[$n]
  alter vc dc = $vce
  if $fresh[$n] = 1
    set vbe = $vguess
    set first = 1
  end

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
  let vce_now = $vce
  let tgt = $target
  let vbe_now = $vbe
  wrdata op_$k vce_now tgt vbe_now ic
  echo THEX point $k ok $ok steps $steps

  * self-heated AC, base then collector excited
  if $ok = 1
    if $first = 1
      set vguess = $vbe
      set first = 0
    end
    alter vb ac = 1
    ac dec {points_per_decade} {start} {stop}
    wrdata vbic_b_$k i(vb) i(vc)
    alter vb ac = 0
    alter vc ac = 1
    ac dec {points_per_decade} {start} {stop}
    wrdata vbic_c_$k i(vb) i(vc)
    alter vc ac = 0
  else
    set vbe = $vguess
  end
  let nnext = $n + 1
  set n = "$&nnext"
end
echo THEX playback done {count}
quit
.endc
.end
