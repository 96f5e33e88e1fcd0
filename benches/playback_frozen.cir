* THEX playback, frozen VBIC: {device} at {corner}, thermal terminal held at the junction's rise
.include {header}
.include {netlist}
.options reltol={reltol} vntol={vntol} abstol={abstol}
vc c 0 dc 1.0 ac 0
vb b 0 dc {vbe_start} ac 0
ve e 0 dc 0
vs s 0 dc 0
vt t 0 dc 0 ac 0
xdut c b e s t {frozen}
.end
