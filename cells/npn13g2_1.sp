* npn13G2 Nx=1 device wrappers: ports c b e s, and c b e s t with the thermal terminal brought out
* le and we are written as the kit's LVS netlist writes them; the model card does not read them
.subckt npn13g2_1 c b e s selft=1 dtemp=0
x1 c b e s npn13G2 Nx=1 le=0.9u we=0.07u selft={selft} dtemp={dtemp}
.ends npn13g2_1

* the frozen device: a source on t holds the junction at its rise above the ambient
.subckt npn13g2_1_5t c b e s t
x1 c b e s t npn13G2_5t Nx=1 le=0.9u we=0.07u
.ends npn13g2_1_5t
