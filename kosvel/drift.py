import multiprocessing
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kosvel.measure import MeasureError
from kosvel.trim import SimulationError, child_cpu, run_verify, trim

ROOM = 27
COLD = 0
HOT = 85
LOW_SUPPLY = 1.08
HIGH_SUPPLY = 1.32

FREQUENCY_LIMIT_MHZ = 15
AMPLITUDE_WINDOW_VPP = (0.6, 0.9)

WORKERS = 2  # two simulations at a time


# CONDITIONS

def condition_name(temp, vdd, nominal_vdd):
    name = f"{temp:g}c"
    if abs(vdd - nominal_vdd) > 1e-9:
        name += f"_{vdd:.2f}".replace(".", "v")
    return name


def plan(nominal_vdd):
    """Searches and, for each, the conditions at which its codes are read again."""
    room = (ROOM, nominal_vdd)
    cold = (COLD, nominal_vdd)
    hot = (HOT, nominal_vdd)
    return {
        room: [cold, hot, (ROOM, LOW_SUPPLY), (ROOM, HIGH_SUPPLY)],
        cold: [room, hot],
        hot: [cold, room],
    }


def use_condition(folder, corner, temp, vdd):
    """Point this process's decks at a header that sets temperature and supply after the corner's own."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "condition.spice"
    header.write_text(f'.include "{corner}"\n.temp {temp:g}\n.param vdd={vdd:g}\n')
    os.environ["SIGNOFF_HEADER"] = str(header)


LOG_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")
LOG_SUPPLY = re.compile(r"^sup\s+(\S+)\s*$", re.MULTILINE)


def confirm_condition(text, temp, vdd, name="log"):
    """The temperature and supply that an ngspice log reports must be the ones asked for."""
    temps = LOG_TEMP.findall(text)
    supplies = LOG_SUPPLY.findall(text)
    if not temps:
        raise MeasureError(f"{name}: no analysis temperature in the log")
    if not supplies:
        raise MeasureError(f"{name}: no supply node in the log's operating point")
    try:
        temps = [float(value) for value in temps]
        supplies = [float(value) for value in supplies]
    except ValueError:
        raise MeasureError(f"{name}: temperature or supply is not a number") from None
    if any(abs(value - temp) > 1e-6 for value in temps):
        raise MeasureError(f"{name}: ran at {temps} C, not {temp} C")
    if any(abs(value - vdd) > 1e-3 for value in supplies):
        raise MeasureError(f"{name}: supply at {supplies} V, not {vdd} V")


def confirm_folder(folder, temp, vdd):
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise MeasureError(f"{folder}: no ngspice log")
    for log in logs:
        confirm_condition(log.read_text(errors="replace"), temp, vdd, str(log))


# STEPS
# Each runs in a worker process of its own, so that it can point SIGNOFF_HEADER elsewhere.

def search_step(folder, corner, temp, vdd):
    before = child_cpu()
    use_condition(folder, corner, temp, vdd)
    figures = trim(folder, vdd)
    confirm_folder(folder, temp, vdd)
    figures["cpu_s"] = child_cpu() - before
    return figures


def read_step(folder, corner, bank, tail, temp, vdd):
    before = child_cpu()
    use_condition(folder, corner, temp, vdd)
    figures = run_verify(folder, bank, tail, vdd)
    confirm_folder(folder, temp, vdd)
    figures["cpu_s"] = child_cpu() - before
    return figures


# SPAN

def holds(error_mhz, amp_vpp):
    low, high = AMPLITUDE_WINDOW_VPP
    return abs(error_mhz) <= FREQUENCY_LIMIT_MHZ and low <= amp_vpp <= high


def _edge(held, missed):
    # linear crossing of the first limit that the missed point breaks
    (t_held, error_held, amp_held), (t_missed, error_missed, amp_missed) = held, missed
    low, high = AMPLITUDE_WINDOW_VPP
    limits = [
        (FREQUENCY_LIMIT_MHZ - error_held, FREQUENCY_LIMIT_MHZ - error_missed),
        (error_held + FREQUENCY_LIMIT_MHZ, error_missed + FREQUENCY_LIMIT_MHZ),
        (amp_held - low, amp_missed - low),
        (high - amp_held, high - amp_missed),
    ]
    share = min(before / (before - after) for before, after in limits if after < 0)
    return t_held + share * (t_missed - t_held)


def held_span(readings, home):
    """Temperature range around home in which the frequency error and amplitude hold.

    readings are (temp, error_mhz, amp_vpp) in any order. An end that no reading misses is
    the last reading's temperature; otherwise it is interpolated linearly between the last
    reading that holds and the first that misses. Returns (low, high).
    """
    points = sorted(readings)
    temps = [point[0] for point in points]
    if len(set(temps)) != len(temps):
        raise MeasureError(f"repeated temperature in {temps}")
    if home not in temps:
        raise MeasureError(f"no reading at the search temperature {home}")
    index = temps.index(home)
    if not holds(*points[index][1:]):
        raise MeasureError(f"the search's own reading at {home} C misses the limits")

    ends = []
    for step in (-1, 1):
        current = index
        while 0 <= current + step < len(points) and holds(*points[current + step][1:]):
            current += step
        following = current + step
        ends.append(points[current][0] if not 0 <= following < len(points)
                    else _edge(points[current], points[following]))
    return ends[0], ends[1]


# RUN

def drift(folder, corner, nominal_vdd, workers=WORKERS):
    figures = {}
    failures = []
    searches = {}
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        pending = {}
        for home in plan(nominal_vdd):
            name = "trim_" + condition_name(*home, nominal_vdd)
            pending[pool.submit(search_step, folder / name, corner, *home)] = (name, home)

        # reads start as soon as their search is done
        reads = {}
        for future, (name, home) in pending.items():
            try:
                searches[home] = future.result()
            except (SimulationError, MeasureError) as error:
                failures.append(f"{name}: {error}")
                continue
            result = searches[home]
            for key in ("bank_code", "tail_code", "first_flag_code", "done", "fail", "amp_code0_vpp", "cpu_s"):
                figures[f"{name}_{key}"] = result[key]
            for condition in plan(nominal_vdd)[home]:
                label = f"{name}_at_{condition_name(*condition, nominal_vdd)}"
                reads[pool.submit(read_step, folder / label, corner, result["bank_code"],
                                  result["tail_code"], *condition)] = (label, home, condition)

        readings = {home: [(home[0], result["freq_error_mhz"], result["amp_vpp"])]
                    for home, result in searches.items()}
        for home, result in searches.items():
            label = f"trim_{condition_name(*home, nominal_vdd)}_at_{condition_name(*home, nominal_vdd)}"
            for key in ("freq_error_mhz", "amp_vpp", "power_mw"):
                figures[f"{label}_{key}"] = result[key]
        for future, (label, home, condition) in reads.items():
            try:
                result = future.result()
            except (SimulationError, MeasureError) as error:
                failures.append(f"{label}: {error}")
                continue
            for key in ("freq_error_mhz", "amp_vpp", "power_mw", "cpu_s"):
                figures[f"{label}_{key}"] = result[key]
            if abs(condition[1] - nominal_vdd) < 1e-9:
                readings[home].append((condition[0], result["freq_error_mhz"], result["amp_vpp"]))

    for home, points in readings.items():
        name = "trim_" + condition_name(*home, nominal_vdd)
        try:
            low, high = held_span(points, home[0])
        except MeasureError as error:
            failures.append(f"{name} span: {error}")
            continue
        figures[f"{name}_span_low_c"] = low
        figures[f"{name}_span_high_c"] = high
    return figures, failures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    nominal_vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures, failures = drift(folder, os.environ["SIGNOFF_HEADER"], nominal_vdd)
    finally:
        print(f"cpu_s = {child_cpu():.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"drift: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
