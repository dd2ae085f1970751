"""Tests of the reading of the access time that the freeze writes."""
import pytest

import freeze_reference as freeze

RUN = """access tt temp=-40: t_access_01_ns=1.7152, t_access_ns=1.7152, t_clk_wlen_ns=1.0696
access tt temp=125: t_access_01_ns=1.9313, t_access_ns=1.9313
access tt: t_access_01_ns=1.8112, t_access_ns=1.8358, t_clk_wlen_ns=1.1612
row read_access, met on the schematic: 1.93135 ns (at most 5) at tt temp=125
"""


def test_known_value():
    assert freeze.parse_access(RUN) == pytest.approx(1.8358)


def test_reference_names_its_run():
    text = freeze.reference_text(1.8358, freeze.COMMAND, "2026-12-25T10:00:00Z", "abc1234", False)
    assert "t_access_ns = 1.8358" in text
    assert 'run = "signoff sim signoff/regfile.toml access --corner tt"' in text
    assert 'commit = "abc1234 (clean)"' in text


def test_the_typical_temperature_is_taken_in_either_order():
    lines = RUN.splitlines()
    assert freeze.parse_access("\n".join(reversed(lines))) == pytest.approx(1.8358)


@pytest.mark.parametrize("text", [
    "",
    "access tt temp=125: t_access_ns=1.9\n",
    "access tt: t_access_01_ns=1.8\n",
    "access tt: t_access_ns=fast\n",
    "access tt: t_access_ns=1.8\naccess tt: t_access_ns=2.1\n",
    "access tt: t_access_ns=1.8e-09\n",
    "access tt: t_access_ns=-1.8\n",
])
def test_missing_garbled_or_wrong_unit_fails(text):
    with pytest.raises(ValueError):
        freeze.parse_access(text)


def test_bench_file_carries_the_same_value():
    assert ".param t_reference_ns=1.8358\n" in freeze.spice_text(1.8358)


def test_a_named_run_is_read_and_others_are_not():
    text = RUN + "access tt temp=27.0: t_access_ns=2.1026\n"
    assert freeze.parse_access(text, "access tt temp=27.0") == pytest.approx(2.1026)
    with pytest.raises(ValueError):
        freeze.parse_access(RUN, "access tt temp=27.0")


def test_first_reference_is_kept_beside_the_new(tmp_path):
    path = tmp_path / "reference.toml"
    path.write_text(freeze.reference_text(1.8843, freeze.COMMAND, "2026-12-25T14:57:57Z", "abe0ca8", False))
    first = freeze.first_reference(path)
    text = freeze.reference_text(2.4012, freeze.COMMAND, "2026-12-26T00:00:00Z", "def5678", True, first)
    path.write_text(text)
    table = freeze.tomllib.loads(text)
    assert table["t_access_ns"] == pytest.approx(2.4012)
    assert table["first"]["t_access_ns"] == pytest.approx(1.8843)
    assert table["first"]["commit"] == "abe0ca8 (clean)"
    # a third freeze still keeps the first, not the second
    assert freeze.first_reference(path)["t_access_ns"] == pytest.approx(1.8843)


def test_first_reference_without_a_field_fails(tmp_path):
    path = tmp_path / "reference.toml"
    path.write_text('t_access_ns = 1.8843\nview = "schematic"\n')
    with pytest.raises(ValueError):
        freeze.first_reference(path)
