# -----------------------------------------------------------------------------
# test_nodesets.py  Nodeset generator on a small chain and its layout
# -----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from eletia import nodesets
from eletia.nodesets import NodesetError

CASES    = Path(__file__).parent / "cases" / "nodesets"
NETLISTS = CASES / "netlists"
LAYOUT   = CASES / "layout" / "chain.mag"
SETTING  = re.compile(r"v\(([^)]+)\)=(\{[^}]*\}|\S+)")


@pytest.fixture(autouse=True)
def tables(monkeypatch):
    monkeypatch.setattr(nodesets, "REFERENCE", {"VIN": "1.25", "CHORD": "0.5e6 * idc", "GATE": "0.65"})
    monkeypatch.setattr(nodesets, "RULES", {"chain": {"a": "VIN", "b": "a + CHORD"}, "element": {"g": "hi - GATE"}})
    monkeypatch.setattr(nodesets, "CHAINS", {"chain": ("a", "b", "element", "lo", "hi")})


def settings(deck, drawn=(LAYOUT,)):
    lines = nodesets.generate(CASES / deck, CASES / deck.replace(".sp", ".inc"), NETLISTS, list(drawn))
    text = " ".join(line[1:] if line.startswith("+") else line for line in lines if not line.startswith("*"))
    return dict(SETTING.findall(text))


def test_nested_drawn_cell_keeps_only_its_labelled_nets():
    values = settings("nested.sp")
    assert values == {"in": "1.25", "out": "{1.25 + 0.5*idc/1u}", "xdut.xc.n1": "{1.25 + 0.25*idc/1u}"}


def test_without_a_layout_every_schematic_net_is_set():
    values = settings("nested.sp", drawn=())
    assert values["xdut.xc.xe1.g"] == "{0.6 + 0.25*idc/1u}"
    assert values["xdut.xc.xe2.g"] == "{0.6 + 0.5*idc/1u}"


def test_drawn_cell_placed_by_the_deck_keeps_the_inner_nets_its_layout_labels():
    values = settings("direct.sp")
    assert values == {"in": "1.25", "xc.n1": "1.75", "xc.xe1.g": "1.1", "xc.xe2.g": "1.6"}


def test_chain_spreads_evenly_over_any_length(tmp_path):
    longer = tmp_path / "netlists"
    longer.mkdir()
    text = (NETLISTS / "cells.spice").read_text()
    text = text.replace("xe2 vdd vss n1 b nt element", "xe2 vdd vss n1 n2 nt element\nxe3 vdd vss n2 n3 nt element\nxe4 vdd vss n3 b nt element")
    (longer / "cells.spice").write_text(text)
    lines = nodesets.generate(CASES / "direct.sp", CASES / "direct.inc", longer, [])
    values = dict(SETTING.findall(" ".join(lines)))
    assert [values[f"xc.n{k}"] for k in (1, 2, 3)] == ["1.5", "1.75", "2"]
    assert "xc.n4" not in values


def test_table_entry_for_a_missing_net_fails(monkeypatch):
    monkeypatch.setitem(nodesets.RULES, "element", {"g": "hi - GATE", "wake": "0"})
    with pytest.raises(NodesetError, match="element net wake"):
        settings("direct.sp")


def test_value_in_idc_without_the_parameter_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text((CASES / "nested.sp").read_text().replace(".param idc=1u\n", "").replace("nested.inc", "bare.inc"))
    with pytest.raises(NodesetError, match="idc"):
        nodesets.generate(deck, tmp_path / "bare.inc", NETLISTS, [LAYOUT])


def test_rule_on_a_net_with_no_value_fails(monkeypatch):
    monkeypatch.setitem(nodesets.RULES, "chain", {"b": "a + CHORD"})
    with pytest.raises(NodesetError, match="no value"):
        settings("nested.sp")


def test_main_writes_nothing_on_an_error(tmp_path, monkeypatch, capsys):
    output = tmp_path / "nested.inc"
    monkeypatch.setitem(nodesets.RULES, "element", {"wake": "0"})
    assert nodesets.main(["nodesets", str(CASES / "nested.sp"), str(output), "--netlists", str(NETLISTS)]) == 1
    assert not output.exists() and "wake" in capsys.readouterr().err


def test_deck_value_in_other_names_is_kept_and_not_written(tmp_path):
    deck = tmp_path / "own.sp"
    deck.write_text((CASES / "direct.sp").read_text().replace(".nodeset v(c)=2.25", ".nodeset v(c)=2.25\n.nodeset v(nt)={0.45 - 0.0018 * (temper - 27)}").replace("direct.inc", "own.inc"))
    lines = nodesets.generate(deck, tmp_path / "own.inc", NETLISTS, [LAYOUT])
    values = dict(SETTING.findall(" ".join(lines)))
    assert "nt" not in values and values["in"] == "1.25"


def test_rule_on_a_deck_value_in_other_names_fails(tmp_path):
    deck = tmp_path / "own.sp"
    deck.write_text((CASES / "direct.sp").read_text().replace(".nodeset v(c)=2.25", ".nodeset v(in)={temper / 100}").replace("direct.inc", "own.inc"))
    with pytest.raises(NodesetError, match="no value"):
        nodesets.generate(deck, tmp_path / "own.inc", NETLISTS, [LAYOUT])
