* THEX transient check: {device} {kind} at {section}, {temp} C, Vce {vce} V, Vbe {vbe} V, {frequency} Hz
.lib cornerHBT.lib {section}
.include {wrapper}
.temp {temp}
.options reltol={reltol} vntol={vntol} abstol={abstol}
vc c 0 dc {vce} sin({vce} 0 {frequency})
vb b 0 dc {vbe} sin({vbe} {amplitude} {frequency})
ve e 0 dc 0
vs s 0 dc 0
{holder}
{instance}

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
* The print step is ten maximum steps, so that the first step is a tenth of the maximum step. With the
* print step at the maximum step it is a hundredth, and near 1 fs it failed to converge at abstol 1e-15.
tran {print_step} {stop} 0 {step}
wrdata {output}_b v(b) v(c) i(vb) i(vc)
alter @vb[sin] = [ {vbe} 0 {frequency} ]
alter @vc[sin] = [ {vce} {amplitude} {frequency} ]
tran {print_step} {stop} 0 {step}
wrdata {output}_c v(b) v(c) i(vb) i(vc)
echo THEX transient done
quit
.endc
.end
