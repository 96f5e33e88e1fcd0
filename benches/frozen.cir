* THEX frozen circuit: {device} at {section}, {temp} C, thermal terminal held at the junction's rise
* ec lets the collector follow the base (Vbc = 0) for the Gummel sweep.
.lib cornerHBT.lib {section}
.include {wrapper}
.temp {temp}
.options reltol={reltol} vntol={vntol} abstol={abstol}
vc c x dc 1.0 ac 0
ec x 0 b 0 0
vb b 0 dc 0.8 ac 0
ve e 0 dc 0
vs s 0 dc 0
vt t 0 dc 0 ac 0
xdut c b e s t {frozen}
.end
