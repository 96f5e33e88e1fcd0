* THEX hot Z for Rb: {device} at {section}, {temp} C, open collector, high base current
.lib cornerHBT.lib {section}
.include {wrapper}
.temp {temp}
ib 0 b dc 1m ac 0
icol 0 c dc 0 ac 0
ve e 0 dc 0
vs s 0 dc 0
xdut c b e s {device} selft=0

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
set currents = ( {ib_values} )
set k = 0
foreach ibias $currents
  alter ib dc = $ibias
  alter ib ac = 1
  alter icol ac = 0
  ac lin 1 {frequency} {frequency}
  wrdata hotz_b_$k v(b) v(c)
  alter ib ac = 0
  alter icol ac = 1
  ac lin 1 {frequency} {frequency}
  wrdata hotz_c_$k v(b) v(c)
  let knext = $k + 1
  set k = "$&knext"
end
quit
.endc
.end
