* THEX flyback for RE: {device} at {section}, {temp} C, open collector, substrate on its own source
.lib cornerHBT.lib {section}
.include {wrapper}
.temp {temp}
ib 0 b dc {ib_stop}
icol 0 c dc 0
ve e 0 dc 0
vs s 0 dc 0
xdut c b e s {device} selft=0

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
dc ib {ib_start} {ib_stop} {ib_step}
wrdata flyback_re v(c) i(ve) i(vs)
quit
.endc
.end
