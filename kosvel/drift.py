import math
import multiprocessing
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from kosvel.measure import MeasureError, confirm_condition, frequency, settled_amplitude_vpp
from kosvel.trim import (HELD_CONDITIONS, HELD_RELTOL, HELD_STEP, HELD_WINDOW, TARGET_HZ, SimulationError,
                         child_cpu, differential, fixed_deck, held_label, measure_frequency, run_trim_deck,
                         run_verify, trim)

ROOM = 27
COLD = 0
HOT = 85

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
    """Searches and, for each, the other search temperatures at which its verify run is repeated.

    The trim's own held reads cover the four corners of temperature and supply, so a
    condition among them is not read again.
    """
    homes = [(ROOM, nominal_vdd), (COLD, nominal_vdd), (HOT, nominal_vdd)]
    return {home: [other for other in homes if other != home and other not in HELD_CONDITIONS]
            for home in homes}


def use_condition(folder, corner, temp, vdd):
    """Point this process's decks at a header that sets temperature and supply after the corner's own."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "condition.spice"
    header.write_text(f'.include "{corner}"\n.temp {temp:g}\n.param vdd={vdd:g}\n')
    os.environ["SIGNOFF_HEADER"] = str(header)


# run_held writes its own header for each of these and confirms the log against it
TRIM_HELD_LOGS = {f"held_{held_label(*case)}.log" for case in HELD_CONDITIONS}


def confirm_folder(folder, temp, vdd):
    logs = [log for log in sorted(folder.glob("*.log")) if log.name not in TRIM_HELD_LOGS]
    if not logs:
        raise MeasureError(f"{folder}: no ngspice log at the folder's own condition")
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


def held_step(folder, corner, bank, tail, amp_vpp, temp, vdd):
    """The trim's held read at one more condition, as the reference for the held change."""
    before = child_cpu()
    use_condition(folder, corner, temp, vdd)
    start, stop = HELD_WINDOW
    deck = fixed_deck(bank, tail, stop, HELD_STEP, amp_vpp * 500, "held.txt", enable="high", forced=True,
                      reltol=HELD_RELTOL)
    wave, _ = run_trim_deck("held", deck, folder, "held")
    confirm_folder(folder, temp, vdd)
    t = wave["time"]
    vd = differential(wave)
    return {"amp_vpp": settled_amplitude_vpp(t, vd, start, stop),
            "freq_error_mhz": (frequency(t, vd, start, stop) - TARGET_HZ) / 1e6,
            "cpu_s": child_cpu() - before}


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


def half_step_errors(step_mhz, errors, home, conditions):
    """Held frequency error at conditions of parts trimmed half a step above and below the target at home.

    errors maps each condition to the trimmed part's held error in MHz. A part that landed
    elsewhere in the step is taken to drift as the trimmed one does, which holds to first
    order. Returns {(side, condition): error_mhz} with side "above" or "below".
    """
    try:
        step_mhz = float(step_mhz)
    except (TypeError, ValueError):
        raise MeasureError(f"bank step {step_mhz!r} is not a number") from None
    if not (math.isfinite(step_mhz) and step_mhz > 0):
        raise MeasureError(f"bank step {step_mhz} MHz is not positive")
    for condition in (home, *conditions):
        if condition not in errors:
            raise MeasureError(f"no held reading at {condition}")
        try:
            value = float(errors[condition])
        except (TypeError, ValueError):
            raise MeasureError(f"held reading at {condition} is {errors[condition]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"held reading at {condition} is {value}")

    results = {}
    for condition in conditions:
        change = errors[condition] - errors[home]
        results[("above", condition)] = step_mhz / 2 + change
        results[("below", condition)] = -step_mhz / 2 + change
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

def quantisation(bank_freqs, held_errors, home, failures):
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

    try:
        landed = half_step_errors(step / 1e6, held_errors, home, HELD_CONDITIONS)
    except MeasureError as error:
        failures.append(f"half step: {error}")
        return figures
    for (side, condition), error in landed.items():
        label = f"half_step_{side}_at_{held_label(*condition)}"
        figures[f"{label}_error_mhz"] = error
        figures[f"{label}_within_limit"] = int(abs(error) <= FREQUENCY_LIMIT_MHZ)
    return figures


def walked_frequencies(result):
    """Bank codes that the trim's bank walk ran at the searched tail code, in Hz.

    Their decks are the sweep's own, so the sweep takes them over instead of running them again.
    """
    if "f_searched_ghz" not in result:
        return {}
    bank = result["bank_code"]
    freqs = {bank: result["f_searched_ghz"] * 1e9}
    for side, code in (("below", bank - 1), ("above", bank + 1)):
        if f"freq_error_{side}_mhz" in result:
            freqs[code] = TARGET_HZ + result[f"freq_error_{side}_mhz"] * 1e6
    return freqs


SEARCH_KEYS = ("bank_code", "tail_code", "first_flag_code", "done", "fail", "amp_code0_vpp", "cpu_s")
READ_KEYS = ("freq_error_mhz", "amp_vpp", "power_mw")


def drift(folder, corner, nominal_vdd, workers=WORKERS):
    figures = {}
    failures = []
    searches = {}
    room = (ROOM, nominal_vdd)
    context = multiprocessing.get_context("fork")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        pending = {}
        for home in plan(nominal_vdd):
            name = "trim_" + condition_name(*home, nominal_vdd)
            pending[pool.submit(search_step, folder / name, corner, *home)] = (name, home)

        # the held reference and the sweep start as soon as their search is done
        references = {}
        sweep = {}
        walked = {}
        for future, (name, home) in pending.items():
            try:
                searches[home] = future.result()
            except (SimulationError, MeasureError) as error:
                failures.append(f"{name}: {error}")
                continue
            result = searches[home]
            bank, tail = result["bank_code"], result["tail_code"]
            for key in SEARCH_KEYS:
                figures[f"{name}_{key}"] = result[key]
            if home not in HELD_CONDITIONS:
                label = f"{name}_held_at_{condition_name(*home, nominal_vdd)}"
                references[pool.submit(held_step, folder / label, corner, bank, tail, result["amp_vpp"],
                                       *home)] = (label, home)

            # every bank code at the room search's tail code
            if home == room:
                walked = walked_frequencies(result)
                for code in BANK_CODES:
                    if code not in walked:
                        sweep[pool.submit(bank_step, folder / f"{name}_bank_{code}", corner, code, tail,
                                          *home)] = code

        # SEARCHES AND THEIR HELD READS
        readings = {}
        held_errors = {}
        for home, result in searches.items():
            name = "trim_" + condition_name(*home, nominal_vdd)
            for key in READ_KEYS:
                figures[f"{name}_at_{condition_name(*home, nominal_vdd)}_{key}"] = result[key]
            readings[home] = [(home[0], result["freq_error_mhz"], result["amp_vpp"])]
            held_errors[home] = {}
            for condition in HELD_CONDITIONS:
                held = f"held_{held_label(*condition)}"
                label = f"{name}_at_{condition_name(*condition, nominal_vdd)}"
                figures[f"{label}_amp_vpp"] = result[f"{held}_amp_vpp"]
                figures[f"{label}_freq_error_mhz"] = result[f"{held}_freq_error_mhz"]
                held_errors[home][condition] = result[f"{held}_freq_error_mhz"]
            for key in ("held_amp_min_vpp", "held_amp_max_vpp", "held_freq_error_max_mhz"):
                figures[f"{name}_{key}"] = result[key]

        # VERIFY RUNS AT THE OTHER SEARCH TEMPERATURES
        # Searches that landed on the same codes share a deck at each condition, which runs
        # once, as a search's own verify run where there is one.
        reads = {}
        first = {}
        repeats = {}
        for home, result in searches.items():
            name = "trim_" + condition_name(*home, nominal_vdd)
            codes = (result["bank_code"], result["tail_code"])
            for condition in plan(nominal_vdd)[home]:
                label = f"{name}_at_{condition_name(*condition, nominal_vdd)}"
                other = searches.get(condition)
                if other and (other["bank_code"], other["tail_code"]) == codes:
                    for key in READ_KEYS:
                        figures[f"{label}_{key}"] = other[key]
                    figures[f"{label}_from_search"] = 1
                    readings[home].append((condition[0], other["freq_error_mhz"], other["amp_vpp"]))
                    continue
                if (codes, condition) in first:
                    repeats[label] = (first[codes, condition], home, condition)
                    continue
                first[codes, condition] = label
                reads[pool.submit(read_step, folder / label, corner, *codes, *condition)] = (label, home, condition)

        for future, (label, home) in references.items():
            try:
                result = future.result()
            except (SimulationError, MeasureError) as error:
                failures.append(f"{label}: {error}")
                continue
            for key in ("freq_error_mhz", "amp_vpp", "cpu_s"):
                figures[f"{label}_{key}"] = result[key]
            held_errors[home][home] = result["freq_error_mhz"]

        for future, (label, home, condition) in reads.items():
            try:
                result = future.result()
            except (SimulationError, MeasureError) as error:
                failures.append(f"{label}: {error}")
                continue
            for key in (*READ_KEYS, "cpu_s"):
                figures[f"{label}_{key}"] = result[key]
            readings[home].append((condition[0], result["freq_error_mhz"], result["amp_vpp"]))

        for label, (source, home, condition) in repeats.items():
            if f"{source}_freq_error_mhz" not in figures:
                failures.append(f"{label}: its read {source} failed")
                continue
            for key in READ_KEYS:
                figures[f"{label}_{key}"] = figures[f"{source}_{key}"]
            figures[f"{label}_from_read"] = 1
            readings[home].append((condition[0], figures[f"{source}_freq_error_mhz"], figures[f"{source}_amp_vpp"]))

        bank_freqs = dict(walked)
        sweep_cpu = 0.0
        for future, code in sweep.items():
            try:
                bank_freqs[code], cpu = future.result()
            except (SimulationError, MeasureError) as error:
                failures.append(f"bank code {code}: {error}")
                continue
            sweep_cpu += cpu

    if room in searches:
        figures.update(quantisation(bank_freqs, held_errors[room], room, failures))
        figures["bank_sweep_runs"] = len(sweep)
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
              "from its held read at 27 C and nominal supply to each corner of temperature and supply, to first "
              "order (the drift is taken as the same for every bank code within a step)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"drift: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
