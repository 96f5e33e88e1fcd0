"""A known hybrid-pi subcircuit run in ngspice as a two-port, over the extraction's sweep."""

from thex import kit, model, spice, twoport

TWO_PORT = """* known hybrid-pi run as a two-port
{subckt}
vb b 0 dc 0 ac 1
vc c 0 dc 0 ac 0
xdut c b 0 known
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
ac dec 40 1k 200g
wrdata known_b i(vb) i(vc)
alter vb ac = 0
alter vc ac = 1
ac dec 40 1k 200g
wrdata known_c i(vb) i(vc)
quit
.endc
.end
"""


def two_port(folder, row):
    """Frequency and Y of the subcircuit that model.subckt_text writes for row."""
    kit.prepare_run_folder(folder)
    (folder / "known.sp").write_text(TWO_PORT.format(subckt=model.subckt_text("known", row)))
    spice.run(folder, "known.sp")
    frequency, (base_b, collector_b) = spice.read_complex(folder / "known_b", 2)
    _, (base_c, collector_c) = spice.read_complex(folder / "known_c", 2)
    return frequency, twoport.y_from_excitations((-base_b, -base_c), (-collector_b, -collector_c))
