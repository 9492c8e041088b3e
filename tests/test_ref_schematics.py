"""The committed reference schematics are the ones their scripts write."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("script, cell", [("gen_ref_string", "ref_string"), ("gen_ref_tree", "ref_tree")])
def test_committed_schematic_is_generated(tmp_path, script, cell):
    out = tmp_path / f"{cell}.sch"
    load(script).main(out)
    assert out.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()


def test_string_has_its_units_and_taps(tmp_path):
    out = tmp_path / "ref_string.sch"
    load("gen_ref_string").main(out)
    text = out.read_text()
    assert text.count("res_high_po.sym") == 66          # 64 units and two dummies
    assert text.count("{opin.sym}") == 32                # t0 to t31
    assert "name=MEN W=8 L=0.5" in text


def test_tree_has_its_144_devices(tmp_path):
    out = tmp_path / "ref_tree.sch"
    load("gen_ref_tree").main(out)
    text = out.read_text()
    assert text.count("pfet_01v8_lvt.sym") == 62         # two switch PMOS in each of 31 muxes
    assert text.count("sky130_fd_pr/") == 144
    assert text.count("N ") > 144                        # drawn with wires
