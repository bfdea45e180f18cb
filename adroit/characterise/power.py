# ------------------------------------------------------------------------------
# power.py    input pin energy while the output holds
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from adroit.characterise import CharacteriseError, measure, spice
from adroit.characterise.cell import node
from adroit.characterise.constraints import CORRECT
from adroit.characterise.grid import LEAD, SETTLE, ramp
from adroit.characterise.stimulus import (PREPARE, STORE_SLEW, Wave, deck, saved, step_for, still, transient,
                                          waveforms)

# ------------------------------------------------------------------------------
# Input pin energy with the output held
# ------------------------------------------------------------------------------

@dataclass
class PinPower:
    pin:              str
    when:             str
    rise:             list     # joules by input slew
    fall:             list
    rise_capacitance: float    # farads, charge over swing at the first slew
    fall_capacitance: float


def held_states(cell, pin):
    """The states in which pin moves and the output holds: {when: (levels, stored level)}."""
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.latch["output"]
    if pin == enable:
        return {f"!{data}&!{output}": ({data: 0}, 0), f"{data}&{output}": ({data: 1}, 1)}
    if pin == data:
        return {f"!{enable}&!{output}": ({enable: 0}, 0), f"!{enable}&{output}": ({enable: 0}, 1)}
    raise CharacteriseError(f"{cell.name}: no held states for pin {pin}")


def flip_flop_held_states(cell):
    """{pin: {when: (set-up waves, stored level)}}: CLK moving with D held at each level, D with CLK low and high.

    Each set-up starts with a CLK rise that stores D, since the operating point of the slave's
    closed loop is arbitrary."""
    clock, data, output = cell.flip_flop["clock"], cell.flip_flop["next_state"], cell.flip_flop["output"]
    store = ramp(STORE_SLEW)
    return {clock: {f"!{data}&!{output}": ({clock: Wave(0).to(LEAD, store, 1), data: Wave(0)}, 0),
                    f"{data}&{output}": ({clock: Wave(0).to(LEAD, store, 1), data: Wave(1)}, 1)},
            data: {f"!{clock}": ({clock: Wave(0).to(LEAD, store, 1).to(LEAD + store + PREPARE, store, 0),
                                  data: Wave(0)}, 0),
                   clock: ({clock: Wave(0).to(LEAD, store, 1), data: Wave(0)}, 0)}}


def ready(setup):
    """The end of the set-up waves' last edge, and never before a store edge from LEAD has ended."""
    ends = [start + duration for wave in setup.values() for start, duration, _ in wave.edges]
    return max([LEAD + ramp(STORE_SLEW)] + ends)


def power_schedule(slew, setup):
    length = ramp(slew)
    span = 3 * length + SETTLE
    first = ready(setup) + PREPARE
    return first, first + span, first + 2 * span


def power_deck(cell, corner, grid, pin, setup):
    """The set-up waves bring the cell to a state, then pin moves away from its level and back at each slew."""
    runs = []
    for index, slew in enumerate(grid.slews):
        first, second, stop = power_schedule(slew, setup)
        level = setup[pin].last
        waves = {name: Wave(wave.level, list(wave.edges)) for name, wave in setup.items()}
        waves[pin].to(first, ramp(slew), 1 - level).to(second, ramp(slew), level)
        points = {name: wave.points(corner.vdd) for name, wave in waves.items()}
        runs.append(transient(points, {output: grid.loads[0] for output in cell.outputs}, stop,
                              step_for(slew, STORE_SLEW), f"s{index}", saved(cell)))
    return deck(cell, corner, f"{pin} energy", runs)


def held_power(cell, corner, grid, pin, when, setup, held, folder):
    """Energy of pin moving and returning after the set-up waves, while each output in held keeps its level."""
    folder = Path(folder)
    spice.run(power_deck(cell, corner, grid, pin, setup), folder)
    level = setup[pin].last
    energies = {"rise": [], "fall": []}
    charges = {}
    for index, slew in enumerate(grid.slews):
        first, second, stop = power_schedule(slew, setup)
        waves = waveforms(cell, folder / f"s{index}.txt")
        time, supply, feed = waves["time"], waves["i(vvdd)"], waves[f"i(v{node(pin)})"]
        for (edge, start, end) in ((("rise", "fall")[level], first, second), (("fall", "rise")[level], second, stop)):
            where = f"{cell.name} {pin} {edge} with {when} at {corner.name}"
            still(waves, start, where)
            still(waves, end, where)
            for output, due in held.items():
                settled = measure.value_at(time, waves[f"v({node(output)})"], end)
                if not abs(settled - due * corner.vdd) <= CORRECT * corner.vdd:
                    raise measure.MeasureError(f"{where}: {output} moved to {settled:.3g} V")
            energies[edge].append(-corner.vdd * measure.beyond_standing(time, supply, start, end))
            if index == 0:
                charges[edge] = abs(measure.beyond_standing(time, feed, start, end))
    return PinPower(pin, when, energies["rise"], energies["fall"],
                    charges["rise"] / corner.vdd, charges["fall"] / corner.vdd)


def pin_power(cell, corner, grid, pin, when, folder):
    """A latch's pin moving while its output holds the stored level, the data always at that level before."""
    _, stored = held_states(cell, pin)[when]
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    setup = {enable: Wave(1).to(LEAD, ramp(STORE_SLEW), 0), data: Wave(stored)}
    return held_power(cell, corner, grid, pin, when, setup, {cell.latch["output"]: stored}, folder)


def flip_flop_power(cell, corner, grid, pin, when, folder):
    """A flip-flop's pin moving and returning at each slew while Q holds the stored level."""
    setup, stored = flip_flop_held_states(cell)[pin][when]
    return held_power(cell, corner, grid, pin, when, setup, {cell.flip_flop["output"]: stored}, folder)
