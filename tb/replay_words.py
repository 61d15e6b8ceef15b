#!/usr/bin/env python3
"""Writes the replay harness's test inputs (tb/replay.sv) from model/prbs.py:

    tests/cases/replay_prbs7.txt       PRBS7 (seed 0x7F), 100 words
    tests/cases/replay_prbs7_err3.txt  the same with three data bits inverted after the sync

One line per CK133 rising edge, "DQ EQ" in hex, DQ0 the earliest bit (the demux-to-logic
contract). Edge samples: where two neighbouring data bits are equal the edge sample equals them;
at a transition it shows the new bit (a late vote) in the first half of the stream and the old
bit (an early vote) in the second. Each file's header gives the figures the replay must print.
usage: python3 tb/replay_words.py   (from the project's root)
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from prbs import prbs  # noqa: E402

WORDS = 100
N = 16 * WORDS
ERRORS = (700, 901, 1333)          # data bits inverted in the _err3 file (the checker syncs near bit 60)


def write(name, flip):
    d = prbs(N + 1, 7, 0x7F)
    e = []
    for k in range(N):
        if d[k] == d[k + 1]:
            e.append(d[k])
        elif k < N // 2:
            e.append(d[k + 1])
        else:
            e.append(d[k])
    dd = [b ^ (1 if k in flip else 0) for k, b in enumerate(d[:N])]
    # votes as the logic counts them (rtl/integ_acc.sv), over the pairs inside the file
    late = sum(1 for k in range(N - 1) if dd[k] != dd[k + 1] and e[k] != dd[k])
    early = sum(1 for k in range(N - 1) if dd[k] != dd[k + 1] and e[k] == dd[k])
    lines = [f"# written by tb/replay_words.py from model/prbs.py (PRBS7, seed 0x7F): {WORDS} words",
             "# expect replay_sync = 1",
             f"# expect replay_errors = {len(flip)}",
             f"# expect replay_late = {late}",
             f"# expect replay_early = {early}",
             f"# expect replay_words = {WORDS}"]
    for p in range(N // 8):
        q = sum(dd[8 * p + k] << k for k in range(8))
        r = sum(e[8 * p + k] << k for k in range(8))
        lines.append(f"{q:02x} {r:02x}")
    (ROOT / "tests" / "cases" / name).write_text("\n".join(lines) + "\n")


write("replay_prbs7.txt", ())
write("replay_prbs7_err3.txt", ERRORS)
