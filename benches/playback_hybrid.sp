* THEX playback, hybrid-pi: {device} at {corner}, {count} bias points
* Each point's subcircuit sits in its own two-port: port 1 the base, port 2 the collector, emitter grounded.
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
foreach k $points
  wrdata hybrid_b_$k i(vb_$k) i(vc_$k)
end

* port 2 excited
foreach k $points
  alter vb_$k ac = 0
  alter vc_$k ac = 1
end
ac dec {points_per_decade} {start} {stop}
foreach k $points
  wrdata hybrid_c_$k i(vb_$k) i(vc_$k)
end
echo THEX playback done {count}
quit
.endc
.end
