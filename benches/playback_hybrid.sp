* THEX playback, hybrid-pi: {device} at {corner}, {count} bias points
* Each point's subcircuit sits in its own two-port: port 1 the base, port 2 the collector, emitter grounded.
* One wrdata line per excited port carries every point of the deck; ngspice 45 wrote 3000 points from a line of
* 63,790 characters, but its time grows with the square of the points, so the playback runs decks of 50.
{subcircuits}
{fixtures}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
set points = ( {points} )

* port 1 excited
foreach k $points
  alter vb_$k ac = 1
end
ac dec {points_per_decade} {start} {stop}
wrdata {table}_b {currents}

* port 2 excited
foreach k $points
  alter vb_$k ac = 0
  alter vc_$k ac = 1
end
ac dec {points_per_decade} {start} {stop}
wrdata {table}_c {currents}
echo THEX playback done {count}
quit
.endc
.end
