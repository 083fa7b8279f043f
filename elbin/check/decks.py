import re
import sys
from pathlib import Path

OPTIONS = "options.spice"
DECK_SUFFIXES = {".spice", ".sp", ".cir"}
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\"[^\"]*\"|'[^']*'|\S+)", re.IGNORECASE)


class DeckError(Exception):
    pass


def include_targets(deck, root=None):
    """Paths that the .include lines of a deck may name: beside the deck, or from the project root."""
    bases = [deck.parent] + ([Path(root)] if root is not None else [])
    found = []
    for line in deck.read_text(encoding="latin-1").splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1).strip("\"'"))
            found.append([(base / target).resolve() for base in bases])
    return found


def decks(folder):
    """Decks of a folder; a file that another one includes is part of that deck."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DeckError(f"no deck folder at {folder}")
    files = sorted(path for path in folder.rglob("*")
                   if path.is_file() and path.suffix.lower() in DECK_SUFFIXES
                   and path.name != OPTIONS)
    included = {target for path in files for targets in include_targets(path, folder.parent)
                for target in targets}
    found = [path for path in files if path.resolve() not in included]
    if not found:
        raise DeckError(f"no deck in {folder}")
    return found


def includes_options(deck):
    # Decks are read as Latin-1 so that a stray byte cannot stop the check.
    for line in deck.read_text(encoding="latin-1").splitlines():
        found = INCLUDE.match(line)
        if not found:
            continue
        target = Path(found.group(1).strip("\"'"))
        if target.parts[-2:] == ("benches", OPTIONS):
            return True
        if (deck.parent / target).resolve() == (deck.parent / OPTIONS).resolve():
            return True
    return False


def decks_without_options(folder):
    return [deck for deck in decks(folder) if not includes_options(deck)]


def main(argv):
    folder = argv[1] if len(argv) > 1 else "benches"
    try:
        offending = decks_without_options(folder)
    except DeckError as error:
        print(error, file=sys.stderr)
        return 2
    for deck in offending:
        print(f"{deck} does not include benches/{OPTIONS}", file=sys.stderr)
    return 1 if offending else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
