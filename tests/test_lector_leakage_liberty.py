# ------------------------------------------------------------------------------
# test_lector_leakage_liberty.py    leakage bench against the characterised Liberty
# ------------------------------------------------------------------------------

import itertools
from pathlib import Path

import pytest

from adroit import lector, liberty
from test_second_simulation import extracted, kit_ngspice, run_deck

MAIN      = Path(__file__).parent.parent
EXTRACTED = MAIN / "build" / "extracted"
LIBRARIES = {"lector": (MAIN / "lib" / "adroit_tt_1p20V_25C.lib", "ad_lector_and2_1"),
             "kit":    (MAIN / "doc" / "datasheet" / "peers_tt_1p20V_25C.lib", "sg13g2_and2_1")}

VDD       = 1.2        # volts, tt corner
TEMP      = 25         # degrees C

# Both runs solve the same extracted netlists at the same operating point, so they differ only by
# the Liberty's six digits. Two states of ad_lector_and2_1 lie under 1% apart, so the bound is
# 0.1%, which still shows any two states swapped as well as a factor of 2.
TOLERANCE = 0.001


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bench_deck():
    """The bench's own deck, with the models, supply and netlists that signoff would supply."""
    models = kit_ngspice() / "models"
    netlists = [extracted(EXTRACTED / f"{cell}.spice", cell) for _, cell in LIBRARIES.values()]
    title, body = lector.deck().split("\n", 1)
    header = [f".lib {models / 'cornerMOSlv.lib'} mos_tt", f".temp {TEMP}", f".param vdd={VDD}"]
    header += [f".include {path.resolve()}" for path in netlists]
    return "\n".join([title] + header + [body])


def liberty_leakage(tag):
    """Watts of each input state from the Liberty's leakage_power groups, by the bench's state names."""
    path, name = LIBRARIES[tag]
    if not path.is_file():
        pytest.fail(f"{path} is missing; make lib writes it")
    cell = liberty.read(path).named("cell", name)
    found = {power.get("when"): float(power.get("value")) * 1e-12 for power in cell.all("leakage_power")}
    states = {}
    for a, b in itertools.product((0, 1), repeat=2):
        when = f"{'' if a else '!'}A&{'' if b else '!'}B"
        if when not in found:
            pytest.fail(f"{path}: {name} has no leakage when {when}")
        states[f"a{a}_b{b}"] = found[when]
    return states


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lector_leakage")
    run_deck(folder, "lector_leakage", bench_deck())
    printed = lector.read_log(folder / "lector_leakage.log")
    found, _ = lector.figures(printed, VDD)
    return found


# ------------------------------------------------------------------------------
# Bench against Liberty
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tag", sorted(LIBRARIES))
def test_states_of_the_liberty_are_apart_enough_to_show_a_swap(tag):
    values = sorted(liberty_leakage(tag).values())
    closest = min(later / earlier - 1 for earlier, later in zip(values, values[1:]))
    assert closest > 2 * TOLERANCE, f"{tag}: two states lie {closest:.1%} apart"


@pytest.mark.parametrize("tag", sorted(LIBRARIES))
def test_bench_leakage_of_each_state_agrees_with_the_liberty(bench, tag):
    for state, stated in liberty_leakage(tag).items():
        measured = bench[f"{tag}_{state}_pw"] * 1e-12
        share = abs(measured / stated - 1)
        if share > TOLERANCE:
            pytest.fail(f"{tag} {state}: the bench gives {measured * 1e12:.4g} pW, the Liberty "
                        f"{stated * 1e12:.4g} pW, {share:.1%} apart, beyond {TOLERANCE:.0%}")


def test_bench_ratio_is_the_ratio_of_the_liberty_means(bench):
    means = {tag: sum(liberty_leakage(tag).values()) / 4 for tag in LIBRARIES}
    assert bench["over_kit_and2"] == pytest.approx(means["lector"] / means["kit"], rel=2 * TOLERANCE)
