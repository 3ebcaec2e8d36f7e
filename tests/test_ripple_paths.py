# ----------------------------------------------------------------------------
# test_ripple_paths.py  edge pairing of the ripple bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ripple_paths  # noqa: E402
from model.measure import MeasureError  # noqa: E402

PERIOD = 250e-12


def clean_edges(count=161):
    return 30e-12 + PERIOD * np.arange(count)


def rippled(edges, pp):
    return edges + 0.5 * pp * np.sin(2 * np.pi * 100e6 * edges) + 4e-12


def test_known_added_jitter():
    reference = clean_edges()
    pp, count = ripple_paths.added_pp(reference, rippled(reference, 2.4e-12))
    assert pp == pytest.approx(2.4, rel=0.01)
    assert count == reference.size


def test_common_wander_cancels():
    # a settling drift shared by both copies is not counted
    reference = clean_edges() + 3e-12 * np.exp(-np.arange(161) / 20)
    pp, _ = ripple_paths.added_pp(reference, rippled(reference, 1.0e-12))
    assert pp == pytest.approx(1.0, rel=0.01)


def test_extra_first_edge_in_either_copy():
    reference = clean_edges()
    edges = rippled(reference, 1.5e-12)
    early = np.concatenate(([reference[0] - PERIOD], reference))
    assert ripple_paths.added_pp(early, edges)[0] == pytest.approx(1.5, rel=0.01)
    early = np.concatenate(([edges[0] - PERIOD], edges))
    assert ripple_paths.added_pp(reference, early)[0] == pytest.approx(1.5, rel=0.01)


def test_order_of_the_copies_does_not_change_the_size():
    reference = clean_edges()
    edges = rippled(reference, 0.7e-12)
    forward = ripple_paths.added_pp(reference, edges)[0]
    backward = ripple_paths.added_pp(edges, reference)[0]
    assert forward == pytest.approx(backward, rel=1e-6)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        ripple_paths.added_pp(clean_edges(3), clean_edges(3))


def test_a_lost_edge_fails():
    reference = clean_edges()
    edges = np.delete(reference, 40)
    with pytest.raises(MeasureError):
        ripple_paths.added_pp(reference, edges)
