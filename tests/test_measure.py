# ------------------------------------------------------------------------------
# test_measure.py    measurement functions on recorded waveforms
# ------------------------------------------------------------------------------

import pytest

from adroit.characterise import combinational, logic, measure, spice
from adroit.characterise.combinational import Edge
from adroit.characterise.grid import Grid

VDD   = 1.2
START = 2e-10          # the case waveforms' input edge starts here
END   = 1e-9           # and their window ends here
RAMP  = 2e-10          # each case output ramps linearly for this long
LOAD  = 5e-15


@pytest.fixture
def wave(cases):
    """A case waveform's time, input and output columns."""
    def read(name):
        waves = spice.read_waveforms(cases / f"waveform_{name}.txt")
        return waves["time"], waves["v(a)"], waves["v(y)"]
    return read


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def test_rise_just_past_80_percent_gives_a_slew(wave):
    time, _, output = wave("rise_to_80p5pct")
    found = measure.slew(time, output, VDD, "rise", START)
    assert found == pytest.approx(0.6 * VDD / (0.805 * VDD) * RAMP, rel=1e-6, abs=0)


def test_rise_just_short_of_80_percent_fails(wave):
    time, _, output = wave("rise_to_79p5pct")
    with pytest.raises(measure.MeasureError, match="no rise through 0.96"):
        measure.slew(time, output, VDD, "rise", START)


def test_fall_just_past_20_percent_gives_a_slew(wave):
    time, _, output = wave("fall_to_19p5pct")
    found = measure.slew(time, output, VDD, "fall", START)
    assert found == pytest.approx(0.6 * VDD / (0.805 * VDD) * RAMP, rel=1e-6, abs=0)


def test_fall_just_short_of_20_percent_fails(wave):
    time, _, output = wave("fall_to_20p5pct")
    with pytest.raises(measure.MeasureError, match="no fall through 0.24"):
        measure.slew(time, output, VDD, "fall", START)


def test_output_just_past_50_percent_gives_a_delay(wave):
    time, source, target = wave("rise_to_50p5pct")
    found = measure.delay(time, source, target, VDD, "fall", "rise", START)
    assert found == pytest.approx(0.5 / 0.505 * RAMP, rel=1e-6, abs=0)


def test_output_just_short_of_50_percent_has_no_delay(wave):
    time, source, target = wave("rise_to_49p5pct")
    with pytest.raises(measure.MeasureError, match="no rise through 0.6"):
        measure.delay(time, source, target, VDD, "fall", "rise", START)


def test_edge_that_reaches_50_but_not_80_percent_has_no_slew(wave):
    time, _, output = wave("rise_to_50p5pct")
    with pytest.raises(measure.MeasureError, match="no rise through 0.96"):
        measure.slew(time, output, VDD, "rise", START)


def test_edge_begun_before_the_start_has_no_slew(wave):
    time, _, output = wave("rise_to_80p5pct")
    with pytest.raises(measure.MeasureError, match="starts before"):
        measure.slew(time, output, VDD, "rise", 3.5e-10)


# ------------------------------------------------------------------------------
# Wrong edges
# ------------------------------------------------------------------------------

def test_rising_output_measured_as_falling_fails(wave):
    time, source, output = wave("rise_to_80p5pct")
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.crossing(time, output, 0.5 * VDD, "fall")
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.slew(time, output, VDD, "fall", START)
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.delay(time, source, output, VDD, "fall", "fall", START)


def test_falling_input_measured_as_rising_fails(wave):
    time, source, output = wave("rise_to_80p5pct")
    with pytest.raises(measure.MeasureError, match="no rise"):
        measure.delay(time, source, output, VDD, "rise", "rise", START)


def test_edge_named_neither_rise_nor_fall_fails(wave):
    time, _, output = wave("rise_to_80p5pct")
    with pytest.raises(measure.MeasureError, match="edge must be rise or fall, not 'up'"):
        measure.crossings(time, output, 0.5 * VDD, "up")


def test_crossings_outside_the_window_are_left_out():
    time, values = [0, 1, 2, 3, 4], [0, 1, 0, 1, 0]
    assert measure.crossings(time, values, 0.5, "rise") == [0.5, 2.5]
    assert measure.crossings(time, values, 0.5, "rise", start=1) == [2.5]
    assert measure.crossings(time, values, 0.5, "fall", end=2) == [1.5]


# ------------------------------------------------------------------------------
# Values and charges
# ------------------------------------------------------------------------------

def test_waveform_of_one_sample_fails():
    with pytest.raises(measure.MeasureError, match="two or more samples"):
        measure.value_at([0], [1], 0)


def test_waveform_with_fewer_values_than_times_fails():
    with pytest.raises(measure.MeasureError, match="as many values as times"):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")


def test_value_between_samples_is_interpolated():
    assert measure.value_at([0, 1, 2], [0, 1, 3], 1.5) == pytest.approx(2)


def test_value_a_hair_past_the_end_is_the_last_value():
    assert measure.value_at([0, 1, 2], [0, 1, 3], 2 + 1e-7) == 3


def test_value_outside_the_waveform_fails():
    with pytest.raises(measure.MeasureError, match="lies outside the waveform"):
        measure.value_at([0, 1, 2], [0, 1, 3], 2.1)
    with pytest.raises(measure.MeasureError, match="lies outside the waveform"):
        measure.value_at([0, 1, 2], [0, 1, 3], -0.1)


def test_integral_between_samples():
    assert measure.integral([0, 1, 2], [0, 2, 2], 0.5, 2) == pytest.approx(0.75 + 2)


def test_integral_with_end_before_start_fails():
    with pytest.raises(measure.MeasureError, match="needs end"):
        measure.integral([0, 1, 2], [0, 2, 2], 1, 1)


def test_settled_just_inside_and_just_outside_its_tolerance():
    assert measure.settled([0, 1], [0, 1.19], 1.2, 0.0101, 1) == pytest.approx(1.19)
    with pytest.raises(measure.MeasureError, match="not within"):
        measure.settled([0, 1], [0, 1.19], 1.2, 0.0099, 1)


def test_settled_fails_on_a_value_that_is_not_a_number():
    with pytest.raises(measure.MeasureError):
        measure.settled([0, 1], [0, float("nan")], 1.2, 0.024, 1)


# ------------------------------------------------------------------------------
# Settling at the window's end
# ------------------------------------------------------------------------------

def test_rising_output_1p9_percent_short_of_its_rail_passes(cases):
    waves = spice.read_waveforms(cases / "waveform_inverter_rise_settled_1p9pct.txt")
    found = combinational.measure_edge(waves, "a", "y", VDD, LOAD, "fall", "rise", START, END)
    top = 0.981 * VDD
    assert found.output == "rise"
    assert found.delay == pytest.approx(0.5 * VDD / top * RAMP, rel=1e-6, abs=0)
    assert found.slew == pytest.approx(0.6 * VDD / top * RAMP, rel=1e-6, abs=0)
    assert found.energy == pytest.approx(VDD * RAMP / 2 * (1e-4 - 1e-11) - LOAD * VDD ** 2, rel=1e-6, abs=0)
    assert found.charge == pytest.approx(-2e-5 * 1e-10 / 2, rel=1e-6, abs=0)


def test_rising_output_2p1_percent_short_of_its_rail_fails(cases):
    waves = spice.read_waveforms(cases / "waveform_inverter_rise_settled_2p1pct.txt")
    with pytest.raises(measure.MeasureError, match="not within 0.024 of 1.2"):
        combinational.measure_edge(waves, "a", "y", VDD, LOAD, "fall", "rise", START, END)


def test_falling_output_1p9_percent_above_its_rail_passes(cases):
    waves = spice.read_waveforms(cases / "waveform_inverter_fall_settled_1p9pct.txt")
    found = combinational.measure_edge(waves, "a", "y", VDD, LOAD, "rise", "fall", START, END)
    span = (1 - 0.019) * VDD
    assert found.output == "fall"
    assert found.delay == pytest.approx(0.5 * VDD / span * RAMP, rel=1e-6, abs=0)
    assert found.slew == pytest.approx(0.6 * VDD / span * RAMP, rel=1e-6, abs=0)
    assert found.energy == pytest.approx(VDD * RAMP / 2 * (2e-5 - 1e-11), rel=1e-6, abs=0)
    assert found.charge == pytest.approx(2e-5 * 1e-10 / 2, rel=1e-6, abs=0)


def test_falling_output_2p1_percent_above_its_rail_fails(cases):
    waves = spice.read_waveforms(cases / "waveform_inverter_fall_settled_2p1pct.txt")
    with pytest.raises(measure.MeasureError, match="not within 0.024 of 0"):
        combinational.measure_edge(waves, "a", "y", VDD, LOAD, "rise", "fall", START, END)


# ------------------------------------------------------------------------------
# Slowest side state
# ------------------------------------------------------------------------------

def edge(delay):
    return Edge(delay, delay / 2, delay * 1e-5, 0.0, "fall")


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_picks_the_greater_delay_in_either_order(order):
    delays = {"fast": 20e-12, "slow": 30e-12}
    assert measure.slowest({state: edge(delays[state]) for state in order}) == "slow"


def test_slowest_keeps_the_first_of_equal_delays():
    assert measure.slowest({"first": edge(2e-11), "second": edge(2e-11)}) == "first"


def test_slowest_of_nothing_fails():
    with pytest.raises(measure.MeasureError, match="no side state was measured"):
        measure.slowest({})


# Both side states of the arc make Y fall on a rising A. The tests make either one the slow one.
ARC  = logic.Arc("A", "Y", "negative_unate", (((("B", 0),), "fall"), ((("B", 1),), "fall")))
GRID = Grid((0.02e-9, 0.15e-9), (1e-15, 4e-15, 12e-15))


def side_edges(slow_side):
    """Edges of both side states at every point, each number distinct and the slow side's 1.5 times."""
    edges = {}
    for side in (0, 1):
        scale = 1.5 if side == slow_side else 1.0
        for i, j in GRID.points():
            for input_edge, output in (("rise", "fall"), ("fall", "rise")):
                delay = scale * (10 + 3 * i + j + (input_edge == "fall")) * 1e-12
                # The fast side's slew is the larger, so a table picked by slew alone would differ.
                slew = (40 if side == slow_side else 50) * delay
                charge = scale * (2e-15 if input_edge == "rise" else 3e-15)
                edges[side, i, j, input_edge] = Edge(delay, slew, 7 * delay, charge, output)
    return edges


@pytest.mark.parametrize("slow_side", [0, 1])
def test_tables_take_the_slow_side_state_in_either_order(slow_side):
    edges = side_edges(slow_side)
    result = combinational.tables(ARC, edges, GRID, VDD)
    for output, input_edge in (("fall", "rise"), ("rise", "fall")):
        chosen = [[edges[slow_side, i, j, input_edge] for j in range(3)] for i in range(2)]
        assert result.tables[f"cell_{output}"] == [[found.delay for found in row] for row in chosen]
        assert result.tables[f"{output}_transition"] == [[found.slew for found in row] for row in chosen]
        assert result.tables[f"{output}_power"] == [[found.energy for found in row] for row in chosen]


@pytest.mark.parametrize("slow_side", [0, 1])
def test_related_capacitance_is_the_greater_side_charge_in_either_order(slow_side):
    result = combinational.tables(ARC, side_edges(slow_side), GRID, VDD)
    assert result.rise_capacitance == pytest.approx(1.5 * 2e-15 / VDD, rel=1e-6, abs=0)
    assert result.fall_capacitance == pytest.approx(1.5 * 3e-15 / VDD, rel=1e-6, abs=0)


def test_integral_beyond_standing_values_at_both_ends():
    # standing 1 before and 3 after, a pulse of 10 for 1 s in the middle of 4 s
    time, values = [0, 1, 1, 2, 2, 4], [1, 1, 10, 10, 3, 3]
    whole = 1 * 1 + 1 * 10 + 2 * 3
    assert measure.beyond_standing(time, values, 0, 4) == pytest.approx(whole - 4 * (1 + 3) / 2)
