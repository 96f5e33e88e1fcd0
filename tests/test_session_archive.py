"""A session's outputs in their archive: read again as they were, and a garbled, short or unsafe archive fails."""

import io
import subprocess
import tarfile

import numpy as np
import pytest

from thex import session, spice

VCES, ICS = (1.2,), (1e-4, 1e-3)


@pytest.fixture(scope="module")
def finished(tmp_path_factory):
    folder = tmp_path_factory.mktemp("archive") / "session"
    points = session.run_session("npn13g2_1", "hbt_typ", 27.0, VCES, ICS, folder)
    return folder, points


@pytest.mark.spice
def test_outputs_are_archived(finished):
    folder, _ = finished
    assert (folder / session.ARCHIVE).is_file()
    assert not [path for path in folder.iterdir() if session.OUTPUTS.fullmatch(path.name)]


@pytest.mark.spice
def test_archive_reads_back_as_run(finished):
    folder, points = finished
    again = session.read_session(folder, VCES, ICS)
    assert [point.ic_target for point in again] == [point.ic_target for point in points]
    for first, second in zip(points, again):
        assert np.array_equal(first.frozen_y, second.frozen_y)
        assert np.array_equal(first.sh_y, second.sh_y)
        assert np.array_equal(first.gummel["ic"], second.gummel["ic"])
        assert (first.vbe, first.ic, first.rise) == (second.vbe, second.ic, second.rise)


@pytest.mark.spice
def test_garbled_archive_fails(finished, tmp_path):
    folder, _ = finished
    copy = tmp_path / "copy"
    subprocess.run(["cp", "-r", str(folder), str(copy)], check=True)
    (copy / session.ARCHIVE).write_bytes(b"not an archive\n" * 100)
    with pytest.raises(spice.SpiceError, match="cannot read the archive"):
        session.read_session(copy, VCES, ICS)


@pytest.mark.spice
def test_archive_without_a_member_fails(finished, tmp_path):
    folder, _ = finished
    copy = tmp_path / "copy"
    subprocess.run(["cp", "-r", str(folder), str(copy)], check=True)
    subprocess.run(["tar", "--delete", "-f", session.ARCHIVE, "frozen_b_1"], cwd=copy, check=True)
    with pytest.raises(spice.SpiceError, match="frozen_b_1"):
        session.read_session(copy, VCES, ICS)


def archive_with(folder, name, kind=tarfile.REGTYPE):
    """An archive of one plain output beside one member of the given name and kind."""
    folder.mkdir()
    with tarfile.open(folder / session.ARCHIVE, "w") as archive:
        for member_name, member_kind in (("op_0", tarfile.REGTYPE), (name, kind)):
            member = tarfile.TarInfo(member_name)
            member.type = member_kind
            data = b" 0 1\n" if member_kind == tarfile.REGTYPE else b""
            if member_kind == tarfile.SYMTYPE:
                member.linkname = "/etc/passwd"
            member.size = len(data)
            archive.addfile(member, io.BytesIO(data))
    return folder


@pytest.mark.parametrize("name, kind, message", [
    ("../outside", tarfile.REGTYPE, r"holds '\.\./outside', which lies outside its folder"),
    ("/absolute", tarfile.REGTYPE, r"holds '/absolute', which lies outside its folder"),
    ("frozen_b_0/../../outside", tarfile.REGTYPE, r"which lies outside its folder"),
    ("link", tarfile.SYMTYPE, r"holds 'link', which is not a regular file or folder"),
    ("hard", tarfile.LNKTYPE, r"holds 'hard', which is not a regular file or folder"),
], ids=["parent", "absolute", "nested_parent", "symbolic_link", "hard_link"])
def test_unsafe_member_fails(tmp_path, name, kind, message):
    folder = archive_with(tmp_path / "session", name, kind)
    with pytest.raises(spice.SpiceError, match=message):
        with session.unpacked(folder):
            pass
    assert not (tmp_path / "outside").exists()


def test_plain_members_unpack(tmp_path):
    folder = archive_with(tmp_path / "session", "frozen_b_0")
    with session.unpacked(folder) as outputs:
        assert sorted(path.name for path in outputs.iterdir()) == ["frozen_b_0", "op_0"]
        assert (outputs / "op_0").read_bytes() == b" 0 1\n"
