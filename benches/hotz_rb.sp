* THEX hot Z for Rb: {device} at {section}, {temp} C, open collector, high base current
* The frozen device's thermal terminal is held at each rise in turn; rise 0 is the ambient device.
.lib cornerHBT.lib {section}
.include {wrapper}
.temp {temp}
.options reltol={reltol} vntol={vntol} abstol={abstol}
ib 0 b dc 1m ac 0
icol 0 c dc 0 ac 0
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
set currents = ( {ib_values} )
* files are numbered over the rises and then the currents
set m = 0
foreach rise $rises
  alter vt dc = $rise
  foreach ibias $currents
    alter ib dc = $ibias
    alter ib ac = 1
    alter icol ac = 0
    ac lin 1 {frequency} {frequency}
    wrdata hotz_b_$m v(b) v(c)
    alter ib ac = 0
    alter icol ac = 1
    ac lin 1 {frequency} {frequency}
    wrdata hotz_c_$m v(b) v(c)
    let mnext = $m + 1
    set m = "$&mnext"
  end
end
quit
.endc
.end
