"""The binary raw-file reader (thalamsize.rawfile) on files ngspice 45 writes, and on cut, garbled
and unexpected ones, which must fail."""
import pytest

from thalamsize import rawfile, spice

DECK = """* raw files for tests/test_rawfile.py
V1 a 0 1
R1 a b 1k
R2 b 0 3k
C1 b 0 1n
.control
set filetype=binary
dc v1 0 2 0.5
write real.raw v(a) v(b) i(v1)
print v(b) i(v1)
set filetype=ascii
write ascii.raw v(a) v(b)
set filetype=binary
ac lin 2 1k 2k
write complex.raw v(b)
dc v1 0 1 0.5
write two.raw v(b)
set appendwrite
write two.raw v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    out = spice.run(DECK, folder)
    return folder, out


def test_reads_what_ngspice_printed(files):
    folder, out = files
    r = rawfile.read(folder / "real.raw")
    assert sorted(r) == ["i(v1)", "v(a)", "v(b)", "v(v-sweep)"]
    assert r["v(a)"].tolist() == [0, 0.5, 1.0, 1.5, 2.0]
    # the divider: v(b) = 3/4 v(a), and the source current -v(a) / 4k (a second reading: `print`)
    assert r["v(b)"] == pytest.approx(0.75 * r["v(a)"])
    assert r["i(v1)"] == pytest.approx(-r["v(a)"] / 4e3)
    printed = [float(x.split()[2]) for x in out.splitlines() if x.strip()[:1].isdigit() and len(x.split()) == 4]
    assert printed == pytest.approx(r["v(b)"].tolist())


def test_refuses_ascii_complex_and_two_plots(files):
    folder, _ = files
    with pytest.raises(rawfile.RawFileError, match="no 'Binary:' line"):
        rawfile.read(folder / "ascii.raw")
    with pytest.raises(rawfile.RawFileError, match="only real data"):
        rawfile.read(folder / "complex.raw")
    with pytest.raises(rawfile.RawFileError, match="a second plot or a cut file"):
        rawfile.read(folder / "two.raw")


def test_refuses_cut_and_padded_data(files, tmp_path):
    folder, _ = files
    blob = (folder / "real.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-8])
    with pytest.raises(rawfile.RawFileError, match=r"\d+ bytes of data, the header promises"):
        rawfile.read(tmp_path / "cut.raw")
    (tmp_path / "pad.raw").write_bytes(blob + b"\0" * 8)
    with pytest.raises(rawfile.RawFileError, match="the header promises"):
        rawfile.read(tmp_path / "pad.raw")


@pytest.mark.parametrize("old,new,msg", [
    (b"No. Points: 5", b"No. Points: five", "No. Variables' and 'No. Points'"),
    (b"No. Variables: 4", b"No. Variables: 5", "4 variable lines, the header says 5"),
    (b"Flags: real", b"Flagsreal", "is not 'Key: value'"),
    (b"\t2\tv(b)", b"\t7\tv(b)", "is not 'index name unit'"),
    (b"Variables:\n", b"Vars\n", "is not 'Key: value'|no 'Variables:' line"),
])
def test_refuses_garbled_header(files, tmp_path, old, new, msg):
    folder, _ = files
    blob = (folder / "real.raw").read_bytes()
    assert old in blob
    (tmp_path / "bad.raw").write_bytes(blob.replace(old, new, 1))
    with pytest.raises(rawfile.RawFileError, match=msg):
        rawfile.read(tmp_path / "bad.raw")


def test_refuses_missing_and_binary_junk(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        rawfile.read(tmp_path / "none.raw")
    (tmp_path / "junk.raw").write_bytes(b"\xff\xfe\x00Binary:\n\x00\x01")
    with pytest.raises(rawfile.RawFileError, match="header is not text"):
        rawfile.read(tmp_path / "junk.raw")
