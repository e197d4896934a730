"""The text of a deck as ngspice reads it, for keys that must not depend on where its files lie."""

import re
from pathlib import Path

INCLUDE = re.compile(r"""^\.inc\w*\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$""", re.IGNORECASE)
LIBRARY = re.compile(r"""^\.lib\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s+(\S+)\s*$""", re.IGNORECASE)
# ngspice ends a line at $ or ; after a blank, and at //
INLINE_COMMENT = re.compile(r"(\s[$;]|//).*$")
ENDS = re.compile(r"^\.ends\b.*$", re.IGNORECASE)


class DeckTextError(ValueError):
    pass


def located(word, folder):
    """A file as ngspice finds it: a relative path in the working folder first, then beside the file
    that names it."""
    path = Path(word).expanduser()
    if path.is_absolute():
        return path
    for candidate in (Path.cwd() / path, folder / path):
        if candidate.is_file():
            return candidate.resolve()
    raise DeckTextError(f"cannot read {word}: it is neither in {Path.cwd()} nor in {folder}")


def file_lines(path, section):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DeckTextError(f"cannot read {path}: {error}") from None
    lines = _lines(text, Path(path).parent, section)
    if lines is None:
        raise DeckTextError(f"{path} has no section {section}")
    return lines


def _lines(text, folder, section=None):
    lines = []
    inside = section is None
    found = section is None
    for line in text.splitlines():
        stripped = INLINE_COMMENT.sub("", line).strip()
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

        if keyword.startswith(".inc"):
            match = INCLUDE.match(stripped)
            if match is None:
                raise DeckTextError(f"cannot read the include line {line!r}")
            lines.extend(file_lines(located(next(filter(None, match.groups())), folder), None))
        elif keyword == ".lib":
            match = LIBRARY.match(stripped)
            if match is None:
                raise DeckTextError(f"cannot read the library line {line!r}")
            path = next(filter(None, match.groups()[:3]))
            lines.extend(file_lines(located(path, folder), match.group(4)))
        elif ENDS.match(stripped):
            # ngspice closes the open subcircuit whatever name follows .ends
            lines.append(".ends")
        else:
            lines.append(stripped)
    return lines if found else None


def read_in(text, folder="."):
    """The deck with each .include and .lib section read in where it stands, comment and blank lines
    and inline comments left out, each line without its outer blanks, and .ends without the name
    ngspice ignores."""
    return "\n".join(_lines(text, Path(folder).resolve()))


def settings(header):
    """The .option and .temp lines of a header, and of the files it includes directly, for a deck that
    needs the simulator's settings but not the kit's models."""
    found = []
    for line in header.splitlines():
        match = INCLUDE.match(INLINE_COMMENT.sub("", line).strip())
        inner = Path(next(filter(None, match.groups()))).read_text().splitlines() if match else [line]
        found += [item.strip() for item in inner if item.strip().lower().startswith((".option", ".temp"))]
    return "\n".join(found)
