import math
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kosvel.measure import MeasureError, confirm_condition
from kosvel.trim import SimulationError, child_cpu, measure_frequency, run_verify, trim

ROOM = 27
COLD = 0
HOT = 85
LOW_SUPPLY = 1.08
HIGH_SUPPLY = 1.32

FREQUENCY_LIMIT_MHZ = 15
AMPLITUDE_WINDOW_VPP = (0.6, 0.9)
BANK_CODES = range(32)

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
    figures = trim(folder, vdd, held=False)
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


def bank_step(folder, corner, bank, tail, temp, vdd):
    before = child_cpu()
    use_condition(folder, corner, temp, vdd)
    value = measure_frequency(folder, bank, tail)
    confirm_folder(folder, temp, vdd)
    return value, child_cpu() - before


# QUANTISATION

def largest_step(freqs, codes=BANK_CODES):
    """Largest frequency step between neighbouring bank codes, as (step_hz, lower_code, upper_code).

    freqs maps every code in codes to Hz, falling as the code rises.
    """
    codes = list(codes)
    if len(codes) < 2:
        raise MeasureError(f"{len(codes)} bank codes, need at least 2")
    missing = [code for code in codes if code not in freqs]
    if missing:
        raise MeasureError(f"no frequency at bank codes {missing}")
    values = []
    for code in codes:
        try:
            value = float(freqs[code])
        except (TypeError, ValueError):
            raise MeasureError(f"bank code {code} has frequency {freqs[code]!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"bank code {code} has frequency {value}")
        values.append(value)

    steps = [earlier - later for earlier, later in zip(values, values[1:])]
    if min(steps) <= 0:
        raise MeasureError(f"frequency does not fall as the bank code rises ({dict(zip(codes, values))})")
    index = max(range(len(steps)), key=lambda position: steps[position])
    return steps[index], codes[index], codes[index + 1]


def half_step_errors(step_mhz, errors, home, temps):
    """Held frequency error at temps of parts trimmed half a step above and below the target at home.

    errors maps temperature to the trimmed part's held error in MHz. A part that landed
    elsewhere in the step is taken to drift as the trimmed one does, which holds to first
    order. Returns {(side, temp): error_mhz} with side "above" or "below".
    """
    try:
        step_mhz = float(step_mhz)
    except (TypeError, ValueError):
        raise MeasureError(f"bank step {step_mhz!r} is not a number") from None
    if not (math.isfinite(step_mhz) and step_mhz > 0):
        raise MeasureError(f"bank step {step_mhz} MHz is not positive")
    for temp in (home, *temps):
        if temp not in errors:
            raise MeasureError(f"no held reading at {temp} C")
        if not math.isfinite(errors[temp]):
            raise MeasureError(f"held reading at {temp} C is {errors[temp]}")

    results = {}
    for temp in temps:
        change = errors[temp] - errors[home]
        results[("above", temp)] = step_mhz / 2 + change
        results[("below", temp)] = -step_mhz / 2 + change
    return results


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

def quantisation(bank_freqs, room_readings, failures):
    figures = {}
    for code in sorted(bank_freqs):
        figures[f"bank_code_{code}_ghz"] = bank_freqs[code] / 1e9
    try:
        step, lower, upper = largest_step(bank_freqs)
    except MeasureError as error:
        failures.append(f"bank step: {error}")
        return figures
    figures["bank_step_max_mhz"] = step / 1e6
    figures["bank_step_max_code_low"] = lower
    figures["bank_step_max_code_high"] = upper

    errors = {temp: error for temp, error, _ in room_readings}
    try:
        landed = half_step_errors(step / 1e6, errors, ROOM, (COLD, HOT))
    except MeasureError as error:
        failures.append(f"half step: {error}")
        return figures
    for (side, temp), error in landed.items():
        label = f"half_step_{side}_at_{temp:g}c"
        figures[f"{label}_error_mhz"] = error
        figures[f"{label}_within_limit"] = int(abs(error) <= FREQUENCY_LIMIT_MHZ)
    return figures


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
        sweep = {}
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

            # every bank code at the room search's tail code
            if home == (ROOM, nominal_vdd):
                for code in BANK_CODES:
                    sweep[pool.submit(bank_step, folder / f"{name}_bank_{code}", corner, code,
                                      result["tail_code"], *home)] = code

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

        bank_freqs = {}
        sweep_cpu = 0.0
        for future, code in sweep.items():
            try:
                bank_freqs[code], cpu = future.result()
            except (SimulationError, MeasureError) as error:
                failures.append(f"bank code {code}: {error}")
                continue
            sweep_cpu += cpu

    if sweep:
        figures.update(quantisation(bank_freqs, readings[(ROOM, nominal_vdd)], failures))
        figures["bank_sweep_cpu_s"] = sweep_cpu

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
    if any(name.startswith("half_step_") for name in figures):
        print("half_step errors are plus or minus half of bank_step_max_mhz plus the 27 C trim's held change "
              "from its 27 C frequency, to first order (the drift is taken as the same for every bank code "
              "within a step)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"drift: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
