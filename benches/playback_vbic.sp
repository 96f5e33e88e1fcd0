* THEX playback, VBIC: {device} at {corner}, self-heating on, {count} bias points
.include {header}
.include {netlist}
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
