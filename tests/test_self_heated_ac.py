import thex  # noqa: F401  (pins the arithmetic before numpy)

import pytest

from thex import kit, session, spice

DEVICE = "npn13g2_1"

AC_DECK = """* {device} at hbt_typ, 27 C: the self-heated device's Y21 at 1 kHz, Vce fixed
.lib cornerHBT.lib hbt_typ
.include {wrapper}
.temp 27
vc c 0 dc {vce} ac 0
vb b 0 dc {vbe} ac 1
ve e 0 dc 0
vs s 0 dc 0
xdut c b e s {device}
.nodeset v({thermal})=0
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let y21 = -i(vc)
wrdata y21 y21
quit
.endc
.end
"""


@pytest.mark.spice
@pytest.mark.xfail(strict=True, reason=(
    "ngspice 45's AC of the self-heated card below its thermal pole does not agree with its own DC: at "
    "hbt_typ 27 C, 2.2 V, 4.22 mA Re Y21 at 1 kHz is about 17 mS where operating points give about 46 mS "
    "(signoff/pending, thex:ngspice:self_heated_ac)"))
def test_self_heated_ac_at_1_khz_gives_the_dc_gm(tmp_path):
    point, = session.run_session(DEVICE, "hbt_typ", 27.0, [2.2], [4.21697e-3], tmp_path / "session")
    info = session.DEVICES[DEVICE]
    folder = tmp_path / "ac"
    kit.prepare_run_folder(folder, extra_files=[session.CELLS / info["wrapper"]])
    (folder / "ac.sp").write_text(AC_DECK.format(device=DEVICE, wrapper=info["wrapper"], vce=f"{point.vce:g}",
                                                 vbe=f"{point.vbe:.12g}", thermal=info["thermal"]))
    spice.run(folder, "ac.sp")
    _, (y21,) = spice.read_complex(folder / "y21", 1)

    assert y21[0].real == pytest.approx(point.dc_gm["self_heated"], rel=0.01)
