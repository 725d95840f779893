import json
import math

import numpy as np
import pytest

from punlow import model, records
from punlow.measure import MeasureError

from test_model import parameters


def fast(positive, negative, **changes):
    """A model whose pair settles within milliseconds, with ideal limits of OUT."""
    pairs = {code: model.Pair(positive, negative, 1.0) for code in model.CODES}
    return parameters(pairs=pairs, out_low_v=0.0, out_high_v=1.8, leakage_a=0.0, **changes)


def test_clipped_time_counts_to_the_last_clipped_point():
    time = np.linspace(0, 1, 11)
    flags = np.array([0, 0, 1, 1, 0, 1, 0, 0, 0, 0, 0], dtype=bool)
    assert records.clipped_time(time, flags, 0.1, 0.9) == pytest.approx(0.4)
    assert records.clipped_time(time, flags, 0.6, 0.9) == 0.0


def test_supply_ramp_rises_then_steps_down():
    time = np.array([0.0, 0.5, 1.0, 2.0, records.DROOP_FIRST + 0.01])
    v = records.supply_ramp(time)
    assert v[:4] == pytest.approx([0.0, 0.6, 1.2, 1.2])
    assert v[4] == pytest.approx(1.2 - 1e-3 * records.DROOPS_MV[0])


@pytest.mark.parametrize("positive, negative, sign", [(60e-12, 30e-12, -1), (30e-12, 60e-12, 1)])
def test_walk_follows_the_weaker_side(positive, negative, sign):
    # a saturated pair spends time on each side in inverse ratio to its currents, so OUT's
    # mean settles at A sin(pi (p - 1/2)) with p = I- / (I+ + I-), here -A/2 or +A/2
    p = fast(positive, negative)
    walk = records.walk_record([p], seconds=0.15)[0]
    amplitude = 1e3 * (p.vdd - 2 * records.RAIL_MARGIN) / 2
    assert walk == pytest.approx(sign * amplitude / 2, rel=0.15)


def test_walk_of_a_matched_pair_is_small():
    walk = records.walk_record([fast(40e-12, 40e-12)], seconds=0.1)[0]
    assert abs(walk) < 5


def test_samples_walk_apart():
    walks = records.walk_record([fast(60e-12, 30e-12), fast(30e-12, 60e-12)], seconds=0.15)
    assert walks[0] < -100 < 100 < walks[1]


def test_slow_ramp_stays_in_the_loop_and_fast_one_clips():
    p = fast(5e-12, 5e-12)
    time = np.arange(0, 0.2, 10e-6)
    limit = model.slope_limit(p)
    for slope, expect_clip in ((0.5 * limit, False), (4 * limit, True)):
        out, _ = model.simulate(p, time, 0.5 + slope * time)
        assert records.clipped(p, out[:, 0]).any() == expect_clip


def test_load_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        records.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(MeasureError):
        records.load(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"vdd": 1.8}))
    with pytest.raises(MeasureError):
        records.load(partial)


def test_load_reads_what_characterise_writes(tmp_path):
    p = parameters()
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(p.as_dict()))
    assert records.load(path) == p
