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
  echo THEX point $k ok $ok steps $steps

  * Each reached point writes two files: its operating points, and every sweep side by side, read
  * from their plots by name. Seven files a point took a quarter of the deck's time in writing.
  if $ok = 1
    if $first = 1
      set vguess = $vbe
      set first = 0
    end
    * ngspice's self-heated AC, base then collector excited
    alter vb ac = 1
    ac dec {points_per_decade} {start} {stop}
    set vbic_b = $curplot
    alter vb ac = 0
    alter vc ac = 1
    ac dec {points_per_decade} {start} {stop}
    set vbic_c = $curplot
    alter vc ac = 0

    * the frozen device at the junction's rise: base, collector and holding source excited
    setcirc 1
    alter vt dc = {{$opplot}}.rise
    alter vc dc = $vce
    alter vb dc = $vbe
    op
    let ic_frozen = -vc#branch
    let it_frozen = vt#branch
    set frozenplot = $curplot
    alter vb ac = 1
    ac dec {points_per_decade} {start} {stop}
    set frozen_b = $curplot
    alter vb ac = 0
    alter vc ac = 1
    ac dec {points_per_decade} {start} {stop}
    set frozen_c = $curplot
    alter vc ac = 0
    alter vt ac = 1
    ac dec {points_per_decade} {start} {stop}
    set frozen_t = $curplot
    alter vt ac = 0
    setcirc 2
    wrdata op_$k {{$opplot}}.vce_now {{$opplot}}.tgt {{$opplot}}.vbe_now {{$opplot}}.ic {{$opplot}}.rise {{$opplot}}.power {{$frozenplot}}.ic_frozen {{$frozenplot}}.it_frozen
    wrdata ac_$k {{$vbic_b}}.i(vb) {{$vbic_b}}.i(vc) {{$vbic_c}}.i(vb) {{$vbic_c}}.i(vc) {{$frozen_b}}.i(vb) {{$frozen_b}}.i(vc) {{$frozen_b}}.i(vt) {{$frozen_c}}.i(vb) {{$frozen_c}}.i(vc) {{$frozen_c}}.i(vt) {{$frozen_t}}.i(vb) {{$frozen_t}}.i(vc) {{$frozen_t}}.i(vt)
  else
    wrdata op_$k vce_now tgt vbe_now ic rise power
    set vbe = $vguess
  end
  let nnext = $n + 1
  set n = "$&nnext"
end
echo THEX playback done {count}
quit
.endc
.end
