import re
import sys
from pathlib import Path

NPN = re.compile(r"^x\S*\s.*\snpn13g2(\s|$)", re.I)
SELFT = re.compile(r"\s+selft\s*=\s*\S+", re.I)


class ExtractedError(Exception):
    pass


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_npn(line):
    return bool(NPN.match(line.strip()))


def without_self_heating(text):
    """Every npn13G2 line with selft=0, whatever it carried before."""
    lines = [SELFT.sub("", line) + " selft=0" if is_npn(line) else line for line in _joined(text)]
    if not any(map(is_npn, lines)):
        raise ExtractedError("no npn13G2 in the extracted netlist")
    return "\n".join(lines) + "\n"


def lacking_selft(text):
    """npn13G2 lines that do not turn self-heating off."""
    return [line for line in _joined(text) if is_npn(line) and not re.search(r"\sselft=0(\s|$)", line, re.I)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m beammixer.extracted EXTRACTED COPY", file=sys.stderr)
        return 2
    source, copy = map(Path, argv)
    try:
        text = without_self_heating(source.read_text())
    except (ExtractedError, OSError) as error:
        print(f"extracted: {source}: {error}", file=sys.stderr)
        return 1
    copy.write_text(f"* {source.name} with selft=0 on every npn13G2, written by beammixer.extracted\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
