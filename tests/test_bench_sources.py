from pathlib import Path

import pytest

from elbin.check import decks, sources

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "decks" / "sources"
SYNAPSE_BENCHES = {"tune", "state", "gain", "floor", "supply", "headroom", "noise"}


def test_no_bench_drives_in_with_an_ideal_source():
    found = {}
    for deck in decks.decks(ROOT / "benches"):
        nets, driving = sources.sources_at_input(deck, ROOT)
        assert driving == [], driving
        if nets:
            found[deck.stem] = nets
    assert SYNAPSE_BENCHES <= set(found)
    assert all("in" in nets for nets in found.values())


def test_mirror_sink_passes():
    nets, driving = sources.sources_at_input(CASES / "mirror.spice", ROOT)
    assert nets == {"in", "sink_drain"}
    assert driving == []


@pytest.mark.parametrize("name, driver", [
    ("direct", "Isrc in 0"),
    ("behind_meter", "Gsink sink 0"),
    ("behavioural", "Bsink in 0"),
    ("ac_meter", "Vin in sink_drain"),
])
def test_source_on_in_is_found(name, driver):
    _, driving = sources.sources_at_input(CASES / f"{name}.spice", ROOT)
    assert len(driving) == 1
    assert driving[0].startswith(f"{name}.spice: {driver}")


def test_included_sink_is_part_of_its_deck():
    assert sorted(deck.stem for deck in decks.decks(CASES)) == [
        "ac_meter", "behavioural", "behind_meter", "direct", "mirror"]


def test_main_names_each_offending_deck(capsys):
    assert sources.main(["sources", str(CASES), str(ROOT)]) == 1
    report = capsys.readouterr().err
    for name in ("direct", "behind_meter", "behavioural", "ac_meter"):
        assert f"{name}.spice" in report
    assert "mirror.spice" not in report


@pytest.mark.parametrize("body, message", [
    ("Xsynapse vdd vpp in out synapse\n", "has 4 nodes"),
    (".include missing.spice\nXsynapse vdd vpp 0 in out ibias synapse\n", "cannot find the include"),
    ("Xsynapse vdd vpp 0 in out ibias synapse\nIsrc in\n", "cannot read the element line"),
])
def test_unreadable_deck_fails(tmp_path, body, message):
    deck = tmp_path / "deck.spice"
    deck.write_text("* unreadable case\n" + body + ".end\n")
    with pytest.raises(sources.SourceError, match=message):
        sources.sources_at_input(deck, ROOT)
