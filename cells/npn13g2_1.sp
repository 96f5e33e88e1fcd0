* npn13G2 Nx=1 device wrapper (ports c b e s)
* le and we are written as the kit's LVS netlist writes them; the model card does not read them
.subckt npn13g2_1 c b e s selft=1 dtemp=0
x1 c b e s npn13G2 Nx=1 le=0.9u we=0.07u selft={selft} dtemp={dtemp}
.ends npn13g2_1
