"""Tests of the lane's error count"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import run  # noqa: E402
from prbs import prbs  # noqa: E402

N = run.N_SETTLE + run.N_CHECK + run.N_TAIL
TX = np.array(prbs(N, 7, run.SEED))


def received(lat, stream):
    """The receiver's DQ stream: lat idle bits, then the stream; EQ equal to DQ (no transition)."""
    dq = np.concatenate([np.zeros(lat, int), stream])
    return dq, dq.copy()


def test_clean_stream_has_no_errors():
    dq, eq = received(21, TX)
    errors, edge_errors, bits, lat = run.compare(TX, dq, eq)
    assert (errors, edge_errors, bits, lat) == (0, 0, run.N_CHECK, 21)


def test_forced_low_dq_gives_errors():
    dq, eq = received(21, np.zeros_like(TX))
    errors, _, bits, _ = run.compare(TX, dq, eq)
    assert bits == run.N_CHECK and errors > 0


def test_inverted_data_gives_errors():
    dq, eq = received(21, 1 - TX)
    errors, _, _, _ = run.compare(TX, dq, eq)
    assert errors > 50


def test_stale_edge_sample_counts():
    dq, eq = received(21, TX)
    eq = np.roll(eq, 2)          # each edge sample two bits late
    _, edge_errors, _, _ = run.compare(TX, dq, eq)
    assert edge_errors > 0


def test_short_stream_counts_fewer_bits():
    dq, eq = received(21, TX[: run.N_SETTLE + 50])
    _, _, bits, _ = run.compare(TX, dq, eq)
    assert bits < run.N_CHECK


def test_prbs7_period_and_balance():
    seq = prbs(254, 7, run.SEED)
    assert seq[:127] == seq[127:] and sum(seq[:127]) == 64


def test_prbs_zero_seed_refused():
    with pytest.raises(ValueError):
        prbs(10, 7, 0)
