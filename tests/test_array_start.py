"""The committed start files are what their generator writes, and the words are the ones each bench expects."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("array_start", ROOT / "scripts" / "array_start.py")
array_start = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array_start)


@pytest.mark.parametrize("name", sorted(array_start.HEADERS))
def test_committed_start_matches_generator(name):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == array_start.text(name)


def test_cell_state_follows_the_word_bit():
    words = [0] * 16
    words[3] = 1 << 5
    text = "\n".join(array_start.lines(words))
    assert ".ic v(xcore.xcolumn5.xcell3.q)={vdd} v(xcore.xcolumn5.xcell3.qb)=0" in text
    assert ".ic v(xcore.xcolumn3.xcell5.q)=0 v(xcore.xcolumn3.xcell5.qb)={vdd}" in text


def test_lfsr_steps():
    # 0xACE1 is odd, so the first step shifts and applies the taps: 0x5670 ^ 0xB400 = 0xE270
    assert array_start.lfsr_words(count=2) == [0xACE1, 0xE270]


def test_unknown_start_fails():
    with pytest.raises(ValueError):
        array_start.words_of("missing_start")


def test_wake_start_leaves_the_gated_rail_collapsed():
    text = array_start.text("wake_start")
    body = "\n".join(line for line in text.splitlines() if line.startswith(".ic"))
    assert "vddp" not in body
    assert "xsense" not in body
    assert ".ic v(xcore.rwlb7)={vdd}" in body
    assert ".ic v(xcore.xcolumn4.rbl)={vdd}" in body
    # row 1 holds 0x5555: column 0 holds 1, column 1 holds 0
    assert ".ic v(xcore.xcolumn0.xcell1.q)={vdd} v(xcore.xcolumn0.xcell1.qb)=0" in body
    assert ".ic v(xcore.xcolumn1.xcell1.q)=0 v(xcore.xcolumn1.xcell1.qb)={vdd}" in body


def test_awake_starts_power_the_gated_rail():
    assert ".ic v(xcore.vddp)={vdd}" in array_start.text("array_start")
