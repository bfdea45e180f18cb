# ------------------------------------------------------------------------------
# clocking.py    clock to output arcs of latches and flip-flops
# ------------------------------------------------------------------------------

from pathlib import Path

from adroit.characterise import logic, measure, spice
from adroit.characterise.cell import node
from adroit.characterise.combinational import ArcResult, measure_edge
from adroit.characterise.grid import LEAD, ramp, window
from adroit.characterise.stimulus import (PREPARE, STORE_SLEW, Wave, deck, saved, step_for, still, stored_state,
                                          transient, waveforms)

# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------

def clock_pins(cell):
    """Clock, data and output pins of a latch or a flip-flop."""
    if cell.flip_flop:
        return cell.flip_flop["clock"], cell.flip_flop["next_state"], cell.flip_flop["output"]
    return cell.latch["enable"], cell.latch["data_in"], cell.latch["output"]


def clock_schedule(slew, load, drive):
    """Edge starts of a run that opens the latch on a new D twice, for Q rising then falling."""
    length, store = ramp(slew), ramp(STORE_SLEW)
    span = window(slew, load, drive)
    close = LEAD
    data_rise = close + length + PREPARE
    open_rise = data_rise + store + PREPARE
    close_again = open_rise + span
    data_fall = close_again + length + PREPARE
    open_fall = data_fall + store + PREPARE
    return {"close": close, "data_rise": data_rise, "open_rise": open_rise, "close_again": close_again,
            "data_fall": data_fall, "open_fall": open_fall, "stop": open_fall + span}


def flip_flop_schedule(slew, load, drive):
    """Edge starts of a run from Q stored at 0, in which CLK rises on a new D twice, for Q rising then falling."""
    length, store = ramp(slew), ramp(STORE_SLEW)
    span = window(slew, load, drive)
    data_rise = LEAD
    rise = data_rise + store + PREPARE
    fall = rise + span
    data_fall = fall + length + PREPARE
    rise_again = data_fall + store + PREPARE
    return {"data_rise": data_rise, "rise": rise, "fall": fall, "data_fall": data_fall, "rise_again": rise_again,
            "stop": rise_again + span}


def clock_edges(cell, slew, load):
    """The run's waves, its end and the (start, end) window of each output edge, each opened by a clock rise."""
    clock, data, _ = clock_pins(cell)
    length, store = ramp(slew), ramp(STORE_SLEW)
    if cell.flip_flop:
        at = flip_flop_schedule(slew, load, cell.drive)
        waves = {clock: Wave(0).to(at["rise"], length, 1).to(at["fall"], length, 0).to(at["rise_again"], length, 1),
                 data: Wave(0).to(at["data_rise"], store, 1).to(at["data_fall"], store, 0)}
        return waves, at["stop"], {"rise": (at["rise"], at["fall"]), "fall": (at["rise_again"], at["stop"])}
    at = clock_schedule(slew, load, cell.drive)
    waves = {clock: Wave(1).to(at["close"], length, 0).to(at["open_rise"], length, 1)
             .to(at["close_again"], length, 0).to(at["open_fall"], length, 1),
             data: Wave(0).to(at["data_rise"], store, 1).to(at["data_fall"], store, 0)}
    return waves, at["stop"], {"rise": (at["open_rise"], at["close_again"]), "fall": (at["open_fall"], at["stop"])}


# ------------------------------------------------------------------------------
# Clock to output delay
# ------------------------------------------------------------------------------

def clock_run_name(slew_index, load_index):
    return f"i{slew_index}_j{load_index}"


def clock_deck(cell, corner, grid):
    clock, _, output = clock_pins(cell)
    runs = []
    for slew_index, load_index in grid.points():
        slew, load = grid.slews[slew_index], grid.loads[load_index]
        waves, stop, _ = clock_edges(cell, slew, load)
        points = {pin: wave.points(corner.vdd) for pin, wave in waves.items()}
        runs.append(transient(points, {output: load}, stop, step_for(slew, STORE_SLEW),
                              clock_run_name(slew_index, load_index), saved(cell)))
    initial = stored_state(cell, 0, corner.vdd) if cell.flip_flop else ()
    return deck(cell, corner, f"{clock} to {output}", runs, initial)


def clock_arc(cell, corner, grid, folder):
    """Tables of the output as a clock rise passes a new D: delay, slew and energy by slew and load.

    The clock's rise capacitance is the greater charge of the two rises at the first point."""
    clock, _, output = clock_pins(cell)
    folder = Path(folder)
    spice.run(clock_deck(cell, corner, grid), folder)
    arc = logic.Arc(clock, output, "non_unate", ())
    result = ArcResult(arc, kind="rising_edge")
    rows = {name: [[None] * len(grid.loads) for _ in grid.slews]
            for name in ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power")}
    for slew_index, load_index in grid.points():
        slew, load = grid.slews[slew_index], grid.loads[load_index]
        _, _, windows = clock_edges(cell, slew, load)
        waves = waveforms(cell, folder / f"{clock_run_name(slew_index, load_index)}.txt")
        for edge, (start, end) in windows.items():
            try:
                where = f"{cell.name} {clock} to {output} {edge} at {corner.name}"
                still(waves, start, where)
                still(waves, end, where)
                found = measure_edge(waves, node(clock), node(output), corner.vdd, load, "rise", edge, start, end)
            except measure.MeasureError as error:
                where = f"{cell.name} {clock} rise to {output} {edge} at {corner.name}"
                raise measure.MeasureError(f"{where}, {clock_run_name(slew_index, load_index)}: {error}") from None
            rows[f"cell_{edge}"][slew_index][load_index] = found.delay
            rows[f"{edge}_transition"][slew_index][load_index] = found.slew
            rows[f"{edge}_power"][slew_index][load_index] = found.energy
            if (slew_index, load_index) == (0, 0):
                result.rise_capacitance = max(result.rise_capacitance, abs(found.charge) / corner.vdd)
    result.tables = rows
    return result
