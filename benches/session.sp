* THEX extraction session: {device} at {section}, {temp} C
* The deck's own circuit is the self-heated device (bias search and ngspice's self-heated AC).
* The frozen circuit (also the Gummel circuit) is loaded beside it, because two instances in one
* netlist disturb each other's operating point.
.lib cornerHBT.lib {section}
.include {wrapper}
.temp {temp}
.options reltol={reltol} vntol={vntol} abstol={abstol}
.param vce=1.0 vbe=0.8
vc c 0 dc {{vce}} ac 0
vb b 0 dc {{vbe}} ac 0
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
source frozen.cir
* circuits: 1 frozen, 2 self-heated
setcirc 2

set vces = ( {vces} )
set ics = ( {ics} )
set k = 0
set vguess = {vbe_start}
foreach vce $vces
  alter vc dc = $vce
  set vbe = $vguess
  set first = 1
  foreach target $ics
    {bias_search}
    let ib = -vb#branch
    let ie = ve#branch
    let isub = vs#branch
    let rise = v({thermal_node})
    let power = @{instance}[p]
    let vce_now = $vce
    let vbe_now = $vbe
    let tgt = $target
    * the rise goes to the frozen circuit as this plot's vector: a string keeps six digits only
    set opplot = $curplot
    wrdata op_$k vce_now tgt vbe_now ic ib ie isub rise power
    echo THEX point $k ok $ok steps $steps
    if $ok = 1
      if $first = 1
        set vguess = $vbe
        set first = 0
      end
      * ngspice's self-heated AC, recorded beside the reference
      alter vb ac = 1
      ac dec {points_per_decade} {sh_start} {sh_stop}
      wrdata sh_b_$k i(vb) i(vc)
      alter vb ac = 0
      alter vc ac = 1
      ac dec {points_per_decade} {sh_start} {sh_stop}
      wrdata sh_c_$k i(vb) i(vc)
      alter vc ac = 0
      * DC gm with self-heating, from operating points a step either side of Vbe
      let vside = $vbe + {gm_step}
      alter vb dc = $&vside
      op
      let icside = -vc#branch
      set sh_up = "$&icside"
      let vside = $vbe - {gm_step}
      alter vb dc = $&vside
      op
      let icside = -vc#branch
      set sh_down = "$&icside"
      alter vb dc = $vbe
      * frozen device at the junction's rise
      setcirc 1
      alter vt dc = {{$opplot}}.rise
      alter ec gain = 0
      alter vc dc = $vce
      alter vb dc = $vbe
      op
      let ic_frozen = -vc#branch
      let ib_frozen = -vb#branch
      let ie_frozen = ve#branch
      let isub_frozen = vs#branch
      let it_frozen = vt#branch
      let gm_frozen = @{instance}[gm]
      wrdata frozen_op_$k ic_frozen ib_frozen ie_frozen isub_frozen it_frozen gm_frozen
      * frozen DC gm, the same steps
      let vside = $vbe + {gm_step}
      alter vb dc = $&vside
      op
      let icside = -vc#branch
      set frozen_up = "$&icside"
      let vside = $vbe - {gm_step}
      alter vb dc = $&vside
      op
      let ic_frozen_down = -vc#branch
      let ic_frozen_up = $frozen_up
      let ic_sh_up = $sh_up
      let ic_sh_down = $sh_down
      let vbe_step = {gm_step}
      wrdata gm_$k ic_sh_up ic_sh_down ic_frozen_up ic_frozen_down vbe_step
      alter vb dc = $vbe
      * three drives: base, collector, and the source that holds the thermal terminal
      alter vb ac = 1
      ac dec {points_per_decade} {frozen_start} {frozen_stop}
      wrdata frozen_b_$k i(vb) i(vc) i(vt)
      alter vb ac = 0
      alter vc ac = 1
      ac dec {points_per_decade} {frozen_start} {frozen_stop}
      wrdata frozen_c_$k i(vb) i(vc) i(vt)
      alter vc ac = 0
      alter vt ac = 1
      ac dec {points_per_decade} {frozen_start} {frozen_stop}
      wrdata frozen_t_$k i(vb) i(vc) i(vt)
      alter vt ac = 0
      * forward Gummel on the frozen device, Vbc = 0
      alter vc dc = 0
      alter ec gain = 1
      let vlo = $vbe - {gummel_span}
      let vhi = $vbe + {gummel_span}
      dc vb $&vlo $&vhi {gummel_step}
      wrdata gummel_$k i(vb) i(vc) i(ve)
      setcirc 2
    end
    let knext = $k + 1
    set k = "$&knext"
  end
end
echo THEX session done $k
quit
.endc
.end
