"""Figure of nanrtd_buf's own kick bench: settle_ns, the later of its two buffers' settling.

Each buffer's settling is the channel's kick measurement (benches/lib/figures.py), read from the same
records and kick.dat; a tripped guard fails the figure as it fails the channel's."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import figures  # noqa: E402


def settle(text, folder):
    """The larger of strip_settle_ns and ref_settle_ns, each as figures.py prints it."""
    values, _ = figures.kick(text, folder)
    figures.guard_records("kick", text)
    tripped = figures.guards(text)
    return max(figures.judged(name, value, tripped) for name, value in values.items())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text(errors="replace")
        out = figures.lines("kick", text, folder)
        worst = settle(text, folder)
    except (figures.BenchError, OSError) as error:
        print(f"buf_kick: {error}", file=sys.stderr)
        return 1
    print("\n".join(out + [f"settle_ns = {worst:.9g}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
