#!/usr/bin/env python3
"""Replay inputs for tb/replay.sv"""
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
    # edge samples: at a transition the new bit (late) in the first half, the old bit (early) after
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
    # a header with the figures the replay must print, then one "DQ EQ" line a CK133 period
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
