from pathlib import Path

import pytest

from elbin.check import decks

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "decks"


def test_benches_include_options():
    assert decks.decks(ROOT / "benches")
    assert decks.decks_without_options(ROOT / "benches") == []
    assert decks.main(["decks", str(ROOT / "benches")]) == 0


def test_flagged_decks():
    flagged = decks.decks_without_options(CASES / "mixed")
    names = sorted(deck.relative_to(CASES / "mixed").as_posix() for deck in flagged)
    assert names == ["commented_include.spice", "no_include.spice",
                     "other_options.spice", "sub/nested.sp"]


def test_main_names_each_offending_deck(capsys):
    assert decks.main(["decks", str(CASES / "mixed")]) == 1
    report = capsys.readouterr().err
    for name in ("commented_include.spice", "no_include.spice", "other_options.spice", "nested.sp"):
        assert name in report
    for name in ("with_include.spice", "upper_quoted.sp", "local_include.cir", "no_include.txt"):
        assert name not in report


@pytest.mark.parametrize("folder", ["missing", "options_only"])
def test_folder_without_decks_fails(folder, capsys):
    with pytest.raises(decks.DeckError):
        decks.decks_without_options(CASES / folder)
    assert decks.main(["decks", str(CASES / folder)]) != 0
    assert folder in capsys.readouterr().err
