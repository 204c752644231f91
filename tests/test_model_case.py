# ==============================================================================
# test_model_case.py -- digest of the characterised parameter sets
# ==============================================================================
import fnmatch
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"

SPEC = importlib.util.spec_from_file_location("model_case", ROOT / "scripts" / "model_case.py")
case = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(case)

CORNERS = {"tt": {"vdd": 0.7, "temp": 25}}
VALUE = "0123456789abcdef" * 4


# ------------------------------------------------------------------------------
# Committed sets against the present tree
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_characterised_set_comes_from_the_present_blocks(corner):
    path = CASES / f"params_{corner}.txt"
    assert case.read_digest(path) == case.digest(), \
        f"{path.name} was characterised from other netlists or decks (make logic-bench-cases)"


def test_digest_covers_every_file_the_characterisation_names():
    # rx_pkg.sv gives only the boost codes, which the set records and the
    # model and the logic bench check against the logic themselves. build/
    # holds run folders, which are written, not read.
    text = (ROOT / "rajolo" / "characterise.py").read_text()
    named = ["/".join(re.findall(r'"([^"]+)"', chain)) for chain in re.findall(r'ROOT((?:\s*/\s*"[^"]+")+)', text)]
    assert "spice/channel.sp" in named and "benches/dfe/summer_h1.cir" in named
    for path in named:
        if path == "rtl/rx_pkg.sv" or path.startswith("build/"):
            continue
        covered = any(fnmatch.fnmatch(path, p) or p.startswith(path + "/") for p in case.SOURCES)
        assert covered, f"{path} is read by the characterisation but not in the digest"


# ------------------------------------------------------------------------------
# Digest on a small tree
# ------------------------------------------------------------------------------
FILES = {
    "spice/strongarm.sp": ".subckt strongarm a b\n.ends\n",
    "spice/dfe_summer.sp": ".subckt dfe_summer a b\n.ends\n",
    "benches/char/trim_threshold.cir": "vx vx 0 0\n",
    "benches/dfe/summer_h1.cir": "* h1\n",
}


def tree(root, files=FILES):
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


@pytest.mark.parametrize("name", sorted(FILES))
def test_digest_follows_each_source(tmp_path, name):
    root = tree(tmp_path)
    before = case.digest(root, CORNERS)
    (root / name).write_text(FILES[name].replace("\n", " \n", 1))
    assert case.digest(root, CORNERS) != before
    (root / name).write_text(FILES[name])
    assert case.digest(root, CORNERS) == before


def test_digest_follows_names_new_decks_and_corners(tmp_path):
    root = tree(tmp_path)
    before = case.digest(root, CORNERS)
    (root / "spice" / "strongarm.sp").rename(root / "spice" / "slicer.sp")
    assert case.digest(root, CORNERS) != before
    (root / "spice" / "slicer.sp").rename(root / "spice" / "strongarm.sp")
    assert case.digest(root, CORNERS) == before
    (root / "benches" / "char" / "kick.cir").write_text("* kick\n")
    assert case.digest(root, CORNERS) != before
    (root / "benches" / "char" / "kick.cir").unlink()
    assert case.digest(root, {"tt": {"vdd": 0.71, "temp": 25}}) != before


def test_digest_leaves_out_files_the_characterisation_never_reads(tmp_path):
    root = tree(tmp_path)
    before = case.digest(root, CORNERS)
    tree(root, {"spice/standin/deser.sp": "* stand-in\n", "benches/lane.py": "# bench\n",
                "benches/dfe/summer_step.cir": "* other deck\n"})
    assert case.digest(root, CORNERS) == before


def test_tree_without_a_source_fails(tmp_path):
    root = tree(tmp_path)
    (root / "benches" / "char" / "trim_threshold.cir").unlink()
    with pytest.raises(case.DigestError):
        case.digest(root, CORNERS)


# ------------------------------------------------------------------------------
# Digest line
# ------------------------------------------------------------------------------
def write_set(path, header):
    case.write([("ui", [83.333e-12])], path, header)
    return path


def test_digest_line_round_trip(tmp_path):
    path = write_set(tmp_path / "p.txt", ["characterised", case.digest_line(VALUE)])
    assert case.read_digest(path) == VALUE


@pytest.mark.parametrize("header", [
    ["characterised"],
    [case.digest_line(VALUE), case.digest_line(VALUE)],
    [case.digest_line(VALUE[:-1])],
    [case.digest_line(VALUE.upper())],
    [case.digest_line(VALUE).replace("spice/*.sp ", "")],
    ["Blocks: spice/rx_term.sp, sha1 of their text 0123456789ab."],
])
def test_set_without_a_sound_digest_fails(tmp_path, header):
    path = write_set(tmp_path / "p.txt", header)
    with pytest.raises(case.DigestError):
        case.read_digest(path)


# ------------------------------------------------------------------------------
# Characterised set through a stand-in characterisation
# ------------------------------------------------------------------------------
@pytest.fixture
def stand_in(monkeypatch):
    """Characterisation that writes the synthetic records, with the cells it was given."""
    from rajolo import characterise

    given = {}

    def run(header, cells, corner, folder, vdd, boost1, boost2, workers):
        given.update(cells=cells, workers=workers)
        case.write(case.synthetic(), folder / characterise.PARAMS, ["stand-in"])
        return {"char_cpu_s": 1.0}

    names = [name for name, _ in case.synthetic()]
    monkeypatch.setattr(characterise, "characterise", run)
    monkeypatch.setattr(characterise, "read_params", lambda path: dict(case.synthetic()))
    monkeypatch.setattr(characterise, "RECORDS", [(name, 0) for name in names])
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nonexistent/netlist.sp")
    return given


def test_characterised_set_carries_the_digest_of_the_tree(tmp_path, stand_in):
    out = tmp_path / "params_tt.txt"
    case.characterised("tt", out, 1, tmp_path / "run")
    assert case.read_digest(out) == case.digest()
    assert ".subckt strongarm" in stand_in["cells"] and stand_in["workers"] == 1


def test_tree_that_moves_during_the_run_fails(tmp_path, stand_in, monkeypatch):
    values = iter([VALUE, VALUE.replace("0", "f")])
    monkeypatch.setattr(case, "digest", lambda: next(values))
    with pytest.raises(case.DigestError):
        case.characterised("tt", tmp_path / "params_tt.txt", 1, tmp_path / "run")
    assert not (tmp_path / "params_tt.txt").exists()
