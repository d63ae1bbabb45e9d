import contextlib
import io
import sys
from pathlib import Path

from . import post
from .measure import MeasureError

# figures that the study compares, and how far a coarser run may move them
FIGURES = {
    "array": {"cg_db": 0.05, "null_db": None},
    "p1db": {"p1db_dbm": 0.05},
    "trim": {f"mixer{beam}_hr{order}_pre_db": 0.5 for beam in post.BEAMS for order in (3, 5)},
}


def figures(bench, folder, settle):
    # run the bench's post on one folder with the IF window starting at settle
    saved = post.SETTLE
    post.SETTLE = settle
    output = io.StringIO()
    try:
        with contextlib.redirect_stdout(output):
            post.BENCHES[bench](Path(folder))
    finally:
        post.SETTLE = saved
    values = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    missing = [name for name in FIGURES[bench] if name not in values]
    if missing:
        raise MeasureError(f"{folder}: no {', '.join(missing)} from the {bench} post")
    return values


def compare(bench, reference, candidate, settle=post.SETTLE, reference_settle=None):
    # reference and candidate read over the same window unless reference_settle is given
    first = figures(bench, reference, settle if reference_settle is None else reference_settle)
    second = figures(bench, candidate, settle)
    rows, moved = [], []
    for name, tolerance in FIGURES[bench].items():
        delta = second[name] - first[name]
        within = tolerance is None or abs(delta) <= tolerance
        rows.append((name, first[name], second[name], delta, tolerance, within))
        if not within:
            moved.append(name)
    return rows, moved


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4) or argv[0] not in FIGURES:
        print(f"usage: python3 -m beammixer.step_study {{{'|'.join(FIGURES)}}} REFERENCE CANDIDATE [REFERENCE_SETTLE_NS]",
              file=sys.stderr)
        return 2
    bench, reference, candidate = argv[:3]
    try:
        reference_settle = float(argv[3]) * 1e-9 if len(argv) == 4 else None
        rows, moved = compare(bench, reference, candidate, reference_settle=reference_settle)
    except (MeasureError, OSError, ValueError) as error:
        print(f"step_study {bench}: {error}", file=sys.stderr)
        return 1
    for name, first, second, delta, tolerance, within in rows:
        bound = "printed" if tolerance is None else f"within {tolerance}" if within else f"MOVED beyond {tolerance}"
        print(f"{name}: {first:.4f} -> {second:.4f} ({delta:+.4f}, {bound})")
    print("study: every figure within its tolerance" if not moved else f"study: moved {', '.join(moved)}")
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())
