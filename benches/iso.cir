* THEX isothermal circuit: {device} at {section}, {temp} C, self-heating off at the junction temperature
* ec lets the collector follow the base (Vbc = 0) for the Gummel sweep.
.lib cornerHBT.lib {section}
.include {wrapper}
.temp {temp}
vc c x dc 1.0 ac 0
ec x 0 b 0 0
vb b 0 dc 0.8 ac 0
ve e 0 dc 0
vs s 0 dc 0
xdut c b e s {device} selft=0 dtemp=0
* the thermal node starts each operating point cold; from the junction guess alone a hot card runs away
.nodeset v({thermal_node})=0
.end
