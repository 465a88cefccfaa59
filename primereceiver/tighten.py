# ==========================================================================
# tighten.py   Deck copy at ten times tighter tolerances
# ==========================================================================
"""Write a copy of a bench deck whose reltol, abstol and vntol and whose
largest time step are each ten times smaller.

Every `reltol=A abstol=B vntol=C` triple is divided, on .options and on
option lines alike, and every `let t_max = EXPR` becomes `(EXPR)/10`, as
does a `let t_step = EXPR` that sets breakpoints within part of a transient.
A deck with no triple or no t_max is refused, so a copy never reruns
silently at the committed settings.
"""

import re
import sys
from pathlib import Path

TRIPLE = re.compile(r"reltol=(\S+) abstol=(\S+) vntol=(\S+)")
STEP = re.compile(r"^(let t_max = )(.+?)\s*$", re.MULTILINE)
BREAKPOINTS = re.compile(r"^(let t_step = )(.+?)\s*$", re.MULTILINE)


def _tenth(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"tolerance '{text}' is not a number") from None
    if not value > 0:
        raise ValueError(f"tolerance '{text}' is not positive")
    return f"{value / 10:.3g}"


def tighten(text):
    """Deck text with the tolerances and the largest step ten times smaller."""
    text, triples = TRIPLE.subn(
        lambda m: " ".join(f"{name}={_tenth(value)}" for name, value in
                           zip(("reltol", "abstol", "vntol"), m.groups())), text)
    text, steps = STEP.subn(lambda m: f"{m.group(1)}({m.group(2)})/10", text)
    text = BREAKPOINTS.sub(lambda m: f"{m.group(1)}({m.group(2)})/10", text)
    if triples == 0:
        raise ValueError("no 'reltol=.. abstol=.. vntol=..' setting to tighten")
    if steps == 0:
        raise ValueError("no 'let t_max = ..' line to tighten")
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m primereceiver.tighten DECK COPY", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = tighten(source.read_text(encoding="utf-8"))
    except (OSError, ValueError) as error:
        print(f"tighten: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
