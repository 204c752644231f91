# ==============================================================================
# test_r4_record.py -- recorded full R4 sweep against the present files
# ==============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pi_sweep  # noqa: E402

REVIEW = ROOT / "doc" / "design_review.rst"
DIGEST_LINE = re.compile(r"^Sweep digest \(sha256\): ``([^`]*)``", re.M)


class RecordError(RuntimeError):
    """A review table without one readable sweep digest."""


def recorded_digest(text):
    found = DIGEST_LINE.findall(text)
    if len(found) != 1:
        raise RecordError(f"{len(found)} sweep digests in the review table, not one")
    if not re.fullmatch(r"[0-9a-f]{64}", found[0]):
        raise RecordError(f"garbled sweep digest {found[0]!r}")
    return found[0]


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def test_recorded_full_sweep_is_of_the_present_files():
    # A change to any digested file needs `make review-r4-full` and a new record.
    assert recorded_digest(REVIEW.read_text()) == pi_sweep.digest()


def test_digest_covers_the_interpolator_the_buffer_and_the_sweep():
    assert pi_sweep.DIGEST_FILES == ("spice/phase_interp.sp", "spice/clk_buf.sp",
                                     "benches/pi_sweep.cir", "benches/pi_sweep.py")


# ------------------------------------------------------------------------------
# Digest with known answers
# ------------------------------------------------------------------------------
@pytest.fixture
def two_files(tmp_path):
    (tmp_path / "a.sp").write_text("phase\n")
    (tmp_path / "b.sp").write_text("buffer\n")
    return tmp_path


def test_digest_of_the_files_in_order(two_files):
    # printf 'phase\nbuffer\n' | sha256sum
    assert pi_sweep.digest(two_files, ("a.sp", "b.sp")) == \
        "377af23018ff9d8ea27d4502a41f084c706d980c949cf9e933f4ae59acf0bef2"


def test_digest_follows_the_order(two_files):
    assert pi_sweep.digest(two_files, ("b.sp", "a.sp")) == \
        "4e8dc2efb70c47953d2482b5159554dc6b2bbdc1862c058fee7b573c7467e65b"


def test_digest_moves_with_one_character(two_files):
    before = pi_sweep.digest(two_files, ("a.sp", "b.sp"))
    (two_files / "b.sp").write_text("buffeR\n")
    assert pi_sweep.digest(two_files, ("a.sp", "b.sp")) != before


def test_missing_file_fails(two_files):
    with pytest.raises(OSError):
        pi_sweep.digest(two_files, ("a.sp", "c.sp"))


# ------------------------------------------------------------------------------
# Reading the record
# ------------------------------------------------------------------------------
GOOD = "0123456789abcdef" * 4


def test_record_is_read():
    assert recorded_digest(f"Text.\n\nSweep digest (sha256): ``{GOOD}``\n") == GOOD


@pytest.mark.parametrize("text", [
    "No record here.\n",
    f"Sweep digest (sha256): ``{GOOD}``\nSweep digest (sha256): ``{GOOD}``\n",
    f"Sweep digest (sha256): ``{GOOD[:-1]}``\n",
    f"Sweep digest (sha256): ``{GOOD.upper()}``\n",
    "Sweep digest (sha256): ````\n",
])
def test_missing_doubled_or_garbled_record_fails(text):
    with pytest.raises(RecordError):
        recorded_digest(text)
