* THEX cold bench: {title}
* Self-heating off. Base sweep at Vce = 0 (both junctions at the same voltage), then a
* collector sweep at Vbe = 0; the substrate is {substrate_text}.
{setup}
vc c 0 dc 0 ac 0
vb b 0 dc 0 ac 0
ve e 0 dc 0
{substrate}
{instance}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* base sweep, readings in the capacitance band
set vbes = ( {vbes} )
set k = 0
foreach vbe $vbes
  alter vb dc = $vbe
  alter vb ac = 1
  ac dec {points_per_decade} {band_start} {band_stop}
  wrdata {prefix}base_b_$k {vectors}
  alter vb ac = 0
  alter vc ac = 1
  ac dec {points_per_decade} {band_start} {band_stop}
  wrdata {prefix}base_c_$k {vectors}
  alter vc ac = 0
  let knext = $k + 1
  set k = "$&knext"
end
alter vb dc = 0

* collector sweep, the collector excited over the whole extraction sweep
set vces = ( {vces} )
set k = 0
foreach vce $vces
  alter vc dc = $vce
  alter vb ac = 1
  ac dec {points_per_decade} {band_start} {band_stop}
  wrdata {prefix}collector_b_$k {vectors}
  alter vb ac = 0
  alter vc ac = 1
  ac dec {points_per_decade} {sweep_start} {sweep_stop}
  wrdata {prefix}collector_c_$k {vectors}
  alter vc ac = 0
  let knext = $k + 1
  set k = "$&knext"
end
echo THEX cold done {prefix} $k
quit
.endc
.end
