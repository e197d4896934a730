import re

import pytest

from etacurve import library, nldm
from etacurve.corners import Corner
from etacurve.measure import significant as number
from etacurve.report import speed

PRINTED = """
  Measurements for Transient Analysis

delay               =  2.911448e-04 targ=  3.224448e-04 trig=  3.130000e-05
span                =  2.504874e-04 targ=  4.535263e-04 trig=  2.030388e-04
"""


@pytest.fixture
def bench(signoff_config, tmp_path):
    plan = library.prepare(signoff_config, speed.CORNER, speed.CELL, tmp_path / "cache.sqlite", 1, tmp_path / "runs")
    return nldm.Bench(plan.setup, Corner.parse(speed.CORNER), speed.CELL)


def pwl(line):
    return re.search(r"\[ (.*) \]", line).group(1)


def test_deck_holds_the_ramp_and_load_of_the_alter_lines(bench):
    # a step as long as the input edge cuts the ramp into four segments
    point = speed.Point(output_rising=True, input_rising=False, transition_point=1, load_point=1,
                        slew=72.1484e-6, load=1.08496e-15)
    edge = point.slew / nldm.ramp_share(bench.setup.thresholds)
    start = number(nldm.START_FRACTION * edge)

    lines = speed.batch_deck(bench, point, edge, 2e-3).splitlines()

    ramp = bench.ramp("A", False, start, edge, nldm.segments(edge, edge))
    assert f"v_a a 0 pwl({pwl(ramp)})" in lines
    assert len(pwl(ramp).split()) == 2 * nldm.PWL_POINTS
    for pin in speed.SIDE_STATE:
        assert f"v_{pin.lower()} {pin.lower()} 0 pwl({pwl(bench.hold(pin, 0))})" in lines
    # Bench.edge alters the load with "alter c_y = {number(load)}"
    assert f"c_y y 0 {number(point.load)}" in lines
    assert f".tran {edge} 0.002 0 {edge}" in lines
    assert lines[-1] == ".end"


def test_measurements_use_the_header_thresholds(bench):
    point = speed.Point(output_rising=False, input_rising=True, transition_point=0, load_point=0,
                        slew=31.3e-6, load=0.5e-15)

    delay, span = speed.measurements(point, 0.3, bench.setup.thresholds)

    assert delay == ".meas tran delay trig v(a) val=0.15 rise=1 targ v(y) val=0.15 fall=1"
    assert span == ".meas tran span trig v(y) val=0.24 fall=1 targ v(y) val=0.06 fall=1"


def test_printed_measurements_are_read():
    assert speed.measured(PRINTED) == {"delay": 2.911448e-04, "span": 2.504874e-04}


@pytest.mark.parametrize("printed", [
    PRINTED.replace("span    ", "width   "),
    PRINTED.replace("2.504874e-04", "failed"),
    PRINTED.replace("2.911448e-04", "nan"),
    PRINTED + "delay = 1e-4\n",
])
def test_missing_or_garbled_measurement_raises(printed):
    with pytest.raises(speed.SpeedError):
        speed.measured(printed)


@pytest.mark.parametrize("pool, batch", [(1.0, 1.0051), (1.0051, 1.0)])
@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_agreement_fails_just_past_its_bound(pool, batch, quantity):
    first = {"p": {"delay": 2e-4, "transition": 3e-4}}
    second = {"p": dict(first["p"])}
    first["p"][quantity] *= pool
    second["p"][quantity] *= batch

    with pytest.raises(speed.SpeedError, match=f"p {quantity}"):
        speed.compare(first, second)


@pytest.mark.parametrize("pool, batch", [(1.0, 1.0049), (1.0049, 1.0)])
def test_agreement_holds_just_inside_its_bound(pool, batch):
    rows = speed.compare({"p": {"delay": pool, "transition": 1.0}}, {"p": {"delay": batch, "transition": 1.0}})

    assert rows["p"]["delay"]["difference"] == pytest.approx(0.0049)
