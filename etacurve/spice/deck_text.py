"""The text of a deck as ngspice reads it, for keys that must not depend on where its files lie."""

import re
from functools import lru_cache
from pathlib import Path

INCLUDE = re.compile(r"^\.inc(?:lude)?$", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b.*$", re.IGNORECASE)


class DeckTextError(ValueError):
    pass


def unquoted(word):
    return word.strip("\"'")


def _file_lines(path, section):
    # a file read once per process is read again only when its size or time stamp changes
    try:
        status = Path(path).stat()
    except OSError as error:
        raise DeckTextError(f"cannot read {path}: {error}") from None
    return _read_file(path, section, status.st_size, status.st_mtime_ns)


@lru_cache(maxsize=None)
def _read_file(path, section, size, stamp):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DeckTextError(f"cannot read {path}: {error}") from None
    lines = _lines(text, Path(path).parent, section)
    if section is not None and lines is None:
        raise DeckTextError(f"{path} has no section {section}")
    return tuple(lines)


def _lines(text, folder, section=None):
    lines = []
    inside = section is None
    found = section is None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        keyword = words[0].lower()

        # a library file's sections
        if section is not None:
            if keyword == ".lib" and len(words) == 2:
                inside = words[1].lower() == section.lower()
                found |= inside
                continue
            if keyword == ".endl":
                inside = False
                continue
            if not inside:
                continue

        if INCLUDE.match(keyword) and len(words) == 2:
            lines.extend(_file_lines(str((folder / unquoted(words[1])).resolve()), None))
        elif keyword == ".lib" and len(words) == 3:
            lines.extend(_file_lines(str((folder / unquoted(words[1])).resolve()), words[2]))
        elif ENDS.match(stripped):
            # ngspice closes the open subcircuit whatever name follows .ends
            lines.append(".ends")
        else:
            lines.append(stripped)
    return lines if found else None


def read_in(text, folder="."):
    """The deck with each .include and .lib section read in where it stands, comment and blank lines
    left out, each line without its outer blanks, and .ends without the name ngspice ignores."""
    return "\n".join(_lines(text, Path(folder).resolve()))
