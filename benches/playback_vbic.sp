* THEX playback, VBIC: {device} at {corner}, self-heating on, {count} bias points
* The frozen device (playback_frozen.cir) is loaded as a second circuit; its three drives give the
* self-heated reference, and ngspice's own self-heated AC of this circuit is recorded beside it.
.include {header}
.include {netlist}
.options reltol={reltol} vntol={vntol} abstol={abstol}
vc c 0 dc 1.0 ac 0
vb b 0 dc {vbe_start} ac 0
ve e 0 dc 0
vs s 0 dc 0
xdut c b e s {device}
* the thermal node starts each operating point cold; from the junction guess alone a hot card runs away
.nodeset v({thermal_node})=0

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
source playback_frozen.cir
* circuits: 1 frozen, 2 self-heated
setcirc 2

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

  {bias_search}
  let vce_now = $vce
  let tgt = $target
  let vbe_now = $vbe
  let rise = v({thermal_node})
  let power = @{instance}[p]
  set opplot = $curplot
  wrdata op_$k vce_now tgt vbe_now ic rise power
  echo THEX point $k ok $ok steps $steps

  if $ok = 1
    if $first = 1
      set vguess = $vbe
      set first = 0
    end
    * ngspice's self-heated AC, base then collector excited
    alter vb ac = 1
    ac dec {points_per_decade} {start} {stop}
    wrdata vbic_b_$k i(vb) i(vc)
    alter vb ac = 0
    alter vc ac = 1
    ac dec {points_per_decade} {start} {stop}
    wrdata vbic_c_$k i(vb) i(vc)
    alter vc ac = 0

    * the frozen device at the junction's rise: base, collector and holding source excited
    setcirc 1
    alter vt dc = {{$opplot}}.rise
    alter vc dc = $vce
    alter vb dc = $vbe
    op
    let ic_frozen = -vc#branch
    let it_frozen = vt#branch
    wrdata frozen_op_$k ic_frozen it_frozen
    alter vb ac = 1
    ac dec {points_per_decade} {start} {stop}
    wrdata frozen_b_$k i(vb) i(vc) i(vt)
    alter vb ac = 0
    alter vc ac = 1
    ac dec {points_per_decade} {start} {stop}
    wrdata frozen_c_$k i(vb) i(vc) i(vt)
    alter vc ac = 0
    alter vt ac = 1
    ac dec {points_per_decade} {start} {stop}
    wrdata frozen_t_$k i(vb) i(vc) i(vt)
    alter vt ac = 0
    setcirc 2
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
