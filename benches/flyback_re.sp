* THEX flyback for RE: {device} at {section}, {temp} C, open collector, substrate on its own source
* The frozen device's thermal terminal is held at each rise in turn; rise 0 is the ambient device.
.lib cornerHBT.lib {section}
.include {wrapper}
.temp {temp}
.options reltol={reltol} vntol={vntol} abstol={abstol}
ib 0 b dc {ib_stop}
icol 0 c dc 0
ve e 0 dc 0
vs s 0 dc 0
vt t 0 dc 0
xdut c b e s t {frozen}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
set rises = ( {rises} )
set j = 0
foreach rise $rises
  alter vt dc = $rise
  dc ib {ib_start} {ib_stop} {ib_step}
  wrdata flyback_re_$j v(c) i(ve) i(vs)
  let jnext = $j + 1
  set j = "$&jnext"
end
quit
.endc
.end
