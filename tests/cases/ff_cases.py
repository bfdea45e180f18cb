# ------------------------------------------------------------------------------
# ff_cases.py    records and thins the ff_ flip-flop trial cases
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from adroit.characterise import constraints, corners, measure, spice
from adroit.characterise.__main__ import views
from adroit.characterise.constraints import FLIP_FLOP_KINDS, FLIP_FLOP_STEPS, flip_flop_stimulus
from adroit.characterise.grid import CONSTRAINT_SLEWS, LOADS
from adroit.characterise.stimulus import stored_state

CELL       = "ad_dff_1"
CORNER     = "tt"
EXTRACTED  = Path("build/extracted")
RUNS       = Path("build/ff_cases")
CASES      = Path(__file__).parent
COLUMNS    = ("time", "v(d)", "v(clk)", "v(q)")
TOLERANCE  = 3e-3             # volts a thinned segment may lie from a dropped sample
CLIPS      = (0.895, 0.905)   # shares of the rail at which the setup capture's Q is clipped
BUMPS      = (0.495, 0.505)   # peaks of the held Q's bump, as shares of the rail
BUMP_AFTER = 200e-12          # the bump's peak follows CLK's judged rise by this
BUMP_WIDTH = 100e-12          # and its base is this wide


@dataclass(frozen=True)
class Trial:
    item:    constraints.Search
    value:   float
    passed:  bool
    reason:  str
    delays:  tuple
    path:    Path


# ------------------------------------------------------------------------------
# Search of the rising D
# ------------------------------------------------------------------------------

def recorded_search(cell, corner):
    """Every trial of the tt search of a rising D at the stated slews, and the values found."""
    noted = []
    judge_trials = constraints.judge_trials

    def noting(cell, corner, load, trials, settled, folder, stimulus, initial):
        results = judge_trials(cell, corner, load, trials, settled, folder, stimulus, initial)
        for index, ((item, value), result) in enumerate(zip(trials, results)):
            noted.append(Trial(item, value, *result, Path(folder) / f"t{index}.txt"))
        return results

    # The search runs with judge_trials wrapped so that each trial's value, verdict and waveform
    # file are kept. Each step runs in a folder of its own, so every file stays for the thinning.
    every = [item for kind in FLIP_FLOP_KINDS for item in constraints.flip_flop_searches(kind, CONSTRAINT_SLEWS[:1])
             if item.edge == "rise"]
    constraints.judge_trials = noting
    try:
        found = constraints.search(cell, corner, LOADS[0], every, RUNS, flip_flop_stimulus,
                                   stored_state(cell, 0, corner.vdd), FLIP_FLOP_STEPS)
    finally:
        constraints.judge_trials = judge_trials
    return noted, found


def settled(noted, item):
    """The delay at the passing end of a search's bracket."""
    return next(trial.delays[0] for trial in noted if trial.item == item and trial.value == item.high)


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

def table(path):
    waves = spice.read_waveforms(path)
    return [list(row) for row in zip(*(waves[name] for name in COLUMNS))]


def thinned(rows):
    """The samples that straight segments need to pass within TOLERANCE of every dropped one."""
    kept = [rows[0]]
    anchor = 0
    for end in range(2, len(rows)):
        if not all(near(rows[anchor], rows[end], rows[middle]) for middle in range(anchor + 1, end)):
            anchor = end - 1
            kept.append(rows[anchor])
    kept.append(rows[-1])
    return kept


def near(first, last, middle):
    share = (middle[0] - first[0]) / (last[0] - first[0])
    return all(abs(a + share * (b - a) - m) <= TOLERANCE for a, b, m in zip(first[1:], last[1:], middle[1:]))


def level_at(rows, column, time):
    for earlier, later in zip(rows, rows[1:]):
        if earlier[0] <= time <= later[0]:
            share = (time - earlier[0]) / (later[0] - earlier[0])
            return earlier[column] + share * (later[column] - earlier[column])
    raise ValueError(f"time {time:.4g} lies outside the table")


def clipped(rows, share, vdd):
    return [row[:3] + [min(row[3], share * vdd)] for row in rows]


def bumped(rows, peak, middle):
    """Q replaced by a triangle from 0 to peak and back over BUMP_WIDTH about middle."""
    start, end = middle - BUMP_WIDTH / 2, middle + BUMP_WIDTH / 2
    times = sorted({row[0] for row in rows} | {start, middle, end})
    found = []
    for time in times:
        row = [time] + [level_at(rows, column, time) for column in (1, 2, 3)]
        if start < time < end:
            row[3] = peak * (1 - abs(time - middle) / (BUMP_WIDTH / 2))
        elif time in (start, end):
            row[3] = 0.0
        found.append(row)
    return found


def write(name, rows):
    lines = ["".join(f"{word:<16}" for word in COLUMNS).rstrip()]
    lines += ["".join(f"{value:<16.7g}" for value in row).rstrip() for row in rows]
    (CASES / name).write_text("".join(f" {line}\n" for line in lines))


def judged_delay(cell, trial, vdd, path):
    """The trial's delay as the characteriser measures it on a written case."""
    (expected,) = flip_flop_stimulus(cell, trial.item, trial.value, vdd)[2]
    source, target = constraints.due_change(spice.read_waveforms(path), vdd, expected)
    return target - source


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def main():
    (cell,), _, _ = views([CELL], EXTRACTED, False)
    (corner,) = corners.pick(corners.load(), [CORNER])
    vdd = corner.vdd
    noted, found = recorded_search(cell, corner)
    item = {search.kind: search for search in found}

    def trial_at(kind, value):
        return next(trial for trial in noted if trial.item == item[kind] and trial.value == value)

    # The passing ends of setup, hold and the low pulse, a low pulse whose Q never rises, and a
    # high pulse after which Q rises in time and then falls back.
    setup, hold, low_wide = (trial_at(kind, found[item[kind]]) for kind in ("setup", "hold", "low"))
    low_short = max((trial for trial in noted if trial.item == item["low"] and not trial.passed
                     and trial.delays == (None,)), key=lambda trial: trial.value)
    high_settled = settled(noted, item["high"])
    high = max((trial for trial in noted if trial.item == item["high"] and not trial.passed
                and trial.delays[0] is not None and trial.delays[0] <= 1.1 * high_settled),
               key=lambda trial: trial.value)

    # the setup capture and its clipped copies
    rows = thinned(table(setup.path))
    write("ff_setup_capture.txt", rows)
    for share in CLIPS:
        write(f"ff_setup_ends_at_{share * 100:.1f}pct.txt".replace(".", "p", 1), clipped(rows, share, vdd))

    # the held Q with a bump after CLK's judged rise
    rows = thinned(table(hold.path))
    clock = spice.read_waveforms(hold.path)
    rise = measure.crossing(clock["time"], clock["v(clk)"], vdd / 2, "rise")
    for share in BUMPS:
        write(f"ff_hold_moves_{share * 100:.1f}pct.txt".replace(".", "p", 1),
              bumped(rows, share * vdd, rise + BUMP_AFTER))

    # the pulse trials
    for name, trial in (("ff_low_pulse_loses_the_master.txt", low_short), ("ff_low_pulse_passes.txt", low_wide),
                        ("ff_high_pulse_turns_back.txt", high)):
        write(name, thinned(table(trial.path)))

    print(f"SETUP_VALUE  = {setup.value!r}")
    print(f"HOLD_VALUE   = {hold.value!r}")
    print(f"LOW_SHORT    = {low_short.value!r}")
    print(f"LOW_WIDE     = {low_wide.value!r}")
    print(f"HIGH_VALUE   = {high.value!r}")
    print(f"CAPTURED     = {judged_delay(cell, setup, vdd, CASES / 'ff_setup_capture.txt') * 1e12:.3f}e-12")
    print(f"LOW_SETTLED  = {settled(noted, item['low']) * 1e12:.3f}e-12")
    print(f"HIGH_SETTLED = {high_settled * 1e12:.3f}e-12")
    print(f"TURNED_BACK  = {judged_delay(cell, high, vdd, CASES / 'ff_high_pulse_turns_back.txt') * 1e12:.3f}e-12")
    print(f"low pulse delay over its settled value {low_wide.delays[0] / settled(noted, item['low']):.4f}")
    for kind in FLIP_FLOP_KINDS:
        print(f"{kind} found {found[item[kind]] * 1e12:.3f} ps")


# Run from the repository root after signoff extract, as python3 -m tests.cases.ff_cases.
if __name__ == "__main__":
    main()
