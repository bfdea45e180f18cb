# ------------------------------------------------------------------------------
# clocking.py    clock to output arcs of latches
# ------------------------------------------------------------------------------

from pathlib import Path

from adroit.characterise import logic, measure, spice
from adroit.characterise.cell import node
from adroit.characterise.combinational import ArcResult, measure_edge
from adroit.characterise.grid import LEAD, ramp, window
from adroit.characterise.stimulus import PREPARE, STORE_SLEW, Wave, deck, saved, step_for, still, transient

# ------------------------------------------------------------------------------
# Enable to output delay
# ------------------------------------------------------------------------------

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


def clock_run_name(slew_index, load_index):
    return f"i{slew_index}_j{load_index}"


def clock_deck(cell, corner, grid):
    enable, data, output = cell.latch["enable"], cell.latch["data_in"], cell.latch["output"]
    runs = []
    for slew_index, load_index in grid.points():
        slew, load = grid.slews[slew_index], grid.loads[load_index]
        at = clock_schedule(slew, load, cell.drive)
        length, store = ramp(slew), ramp(STORE_SLEW)
        waves = {enable: Wave(1).to(at["close"], length, 0).to(at["open_rise"], length, 1)
                 .to(at["close_again"], length, 0).to(at["open_fall"], length, 1),
                 data: Wave(0).to(at["data_rise"], store, 1).to(at["data_fall"], store, 0)}
        points = {pin: wave.points(corner.vdd) for pin, wave in waves.items()}
        runs.append(transient(points, {output: load}, at["stop"], step_for(slew, STORE_SLEW),
                              clock_run_name(slew_index, load_index), saved(cell)))
    return deck(cell, corner, f"{enable} to {output}", runs)


def clock_arc(cell, corner, grid, folder):
    """Tables of the output as the latch opens on a new D: delay, slew and energy by slew and load."""
    enable, output = cell.latch["enable"], cell.latch["output"]
    folder = Path(folder)
    spice.run(clock_deck(cell, corner, grid), folder)
    arc = logic.Arc(enable, output, "non_unate", ())
    result = ArcResult(arc, kind="rising_edge")
    rows = {name: [[None] * len(grid.loads) for _ in grid.slews]
            for name in ("cell_rise", "rise_transition", "rise_power", "cell_fall", "fall_transition", "fall_power")}
    for slew_index, load_index in grid.points():
        slew, load = grid.slews[slew_index], grid.loads[load_index]
        at = clock_schedule(slew, load, cell.drive)
        waves = spice.read_waveforms(folder / f"{clock_run_name(slew_index, load_index)}.txt")
        for edge, start, end in (("rise", at["open_rise"], at["close_again"]), ("fall", at["open_fall"], at["stop"])):
            try:
                where = f"{cell.name} {enable} to {output} {edge} at {corner.name}"
                still(waves, start, where)
                still(waves, end, where)
                found = measure_edge(waves, node(enable), node(output), corner.vdd, load, "rise", edge, start, end)
            except measure.MeasureError as error:
                where = f"{cell.name} {enable} rise to {output} {edge} at {corner.name}"
                raise measure.MeasureError(f"{where}, {clock_run_name(slew_index, load_index)}: {error}") from None
            rows[f"cell_{edge}"][slew_index][load_index] = found.delay
            rows[f"{edge}_transition"][slew_index][load_index] = found.slew
            rows[f"{edge}_power"][slew_index][load_index] = found.energy
    result.tables = rows
    return result
