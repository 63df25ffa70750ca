import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kosvel.measure import MeasureError, crossings, read_wrdata
from kosvel.trim import controller_lines, cosim_unloaded

PERIOD = 31.25e-9
VDD = 1.2
FIRST_EDGE = 5e-9
RESET_RELEASE = 45e-9
EN_RISE = FIRST_EDGE + 6 * PERIOD + 6e-9
EDGE = 100e-12
SAMPLE_DELAY = 5e-9          # after each rising edge, outputs settled
CLEAR_DELAY = 2e-9           # after rst_n falls
BANK_CODE = 16

WAIT_CLOCKS = 7
SEARCH_CLOCKS = 31
RESET_CLOCKS = 2             # reset synchroniser
TOP_CODE = 7
LAG_RANGE = (10e-9, 20e-9)
OUTPUTS = ["v(tail2)", "v(tail1)", "v(tail0)", "v(done)", "v(fail)"]
TAILS = OUTPUTS[:3]

CALIBRATION_STEP = 200e-9
CALIBRATION_START = 10e-9

# ngspice can hang after d_cosim fails to load the controller, so every run has a limit.
SIMULATION_TIMEOUT = 120     # s

ROOT = Path.cwd()


class BenchError(Exception):
    """The bench cannot run or cannot read what it ran."""


# LEVELS AND CODES

def logic_level(value, vdd=VDD):
    """1 or 0 for a settled logic level, None for one between a quarter and three quarters of vdd."""
    if value > 0.75 * vdd:
        return 1
    if value < 0.25 * vdd:
        return 0
    return None


def level_at(wave, name, time, vdd=VDD):
    if name not in wave:
        raise BenchError(f"no {name} in the waveform")
    t = wave["time"]
    if not t[0] <= time <= t[-1]:
        raise BenchError(f"{name} sampled at {time * 1e9:.3f} ns, outside the run")
    return logic_level(float(np.interp(time, t, wave[name])), vdd)


@dataclass(frozen=True)
class State:
    time: float
    code: int | None
    done: int | None
    fail: int | None

    @property
    def known(self):
        return None not in (self.code, self.done, self.fail)


def state_at(wave, time, vdd=VDD):
    bits = [level_at(wave, f"v(tail{bit})", time, vdd) for bit in (2, 1, 0)]
    code = None if None in bits else 4 * bits[0] + 2 * bits[1] + bits[2]
    return State(time, code, level_at(wave, "v(done)", time, vdd), level_at(wave, "v(fail)", time, vdd))


def rising_edges(wave, name, vdd=VDD):
    if name not in wave:
        raise BenchError(f"no {name} in the waveform")
    return crossings(wave["time"], wave[name], vdd / 2, "rising")


def falling_edges(wave, name, vdd=VDD):
    if name not in wave:
        raise BenchError(f"no {name} in the waveform")
    return crossings(wave["time"], wave[name], vdd / 2, "falling")


def clock_states(wave, vdd=VDD):
    """Outputs shortly after every rising clock edge that has room for a sample."""
    edges = rising_edges(wave, "v(clk)", vdd)
    edges = edges[edges + SAMPLE_DELAY <= wave["time"][-1]]
    if edges.size < 2:
        raise BenchError("fewer than 2 clock edges in the run")
    return edges, [state_at(wave, edge + SAMPLE_DELAY, vdd) for edge in edges]


def steady(wave, names, start, stop, level=None, vdd=VDD):
    """True where each named output keeps one settled level over [start, stop], low if level is 0."""
    t = wave["time"]
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise BenchError(f"no samples in [{start * 1e9:.1f}, {stop * 1e9:.1f}] ns")
    for name in names:
        if name not in wave:
            raise BenchError(f"no {name} in the waveform")
        values = wave[name][inside]
        high, low = np.all(values > 0.75 * vdd), np.all(values < 0.25 * vdd)
        if not (low if level == 0 else high if level == 1 else high or low):
            return False
    return True


# MODEL CALIBRATION

def lag_time(t, v, start, initial, final):
    """Time after start at which v first covers 1 - 1/e of the way from initial to final."""
    if initial == final:
        raise BenchError("a step of zero height has no time constant")
    level = initial + (1 - math.exp(-1)) * (final - initial)
    edge = "rising" if final > initial else "falling"
    found = crossings(t, v, level, edge)
    found = found[found >= start]
    if found.size == 0:
        raise BenchError(f"no {edge} crossing of {level:.4g} after {start * 1e9:.1f} ns")
    return float(found[0] - start)


def check_amplitudes(amplitudes):
    values = np.asarray(amplitudes, dtype=float)
    if values.shape != (TOP_CODE + 1,) or not np.all(np.isfinite(values)):
        raise BenchError(f"need {TOP_CODE + 1} finite amplitudes, got {amplitudes!r}")
    if values[0] <= 0 or np.any(np.diff(values) <= 0):
        raise BenchError("the model's amplitude does not rise with every tail code: "
                         + " ".join(f"{value:.4f}" for value in values))
    return values


def threshold(amplitudes, code, share):
    """vtrip that share of the way up the amplitude step into code.

    Code 0 steps up from zero and code 8 stands for a step above code 7 as high as the last one.
    """
    values = check_amplitudes(amplitudes)
    if not 0 < share < 1:
        raise BenchError(f"share {share} lies outside (0, 1)")
    if code == 0:
        below, above = 0.0, values[0]
    elif code == TOP_CODE + 1:
        below, above = values[-1], 2 * values[-1] - values[-2]
    elif 0 < code <= TOP_CODE:
        below, above = values[code - 1], values[code]
    else:
        raise BenchError(f"no tail code {code}")
    return below + share * (above - below)


def first_code_above(amplitudes, vtrip):
    values = check_amplitudes(amplitudes)
    above = np.flatnonzero(values > vtrip)
    return int(above[0]) if above.size else None


def calibrate(wave, start=CALIBRATION_START, step=CALIBRATION_STEP):
    """Settled amplitude at each tail code and the lag of every step, from the calibration run."""
    if "v(amp)" not in wave:
        raise BenchError("no v(amp) in the calibration run")
    t, amp = wave["time"], wave["v(amp)"]
    amplitudes = []
    for code in range(TOP_CODE + 1):
        end = start + (code + 1) * step - 1e-9
        if end > t[-1]:
            raise BenchError(f"the calibration run stops before code {code} settles")
        amplitudes.append(float(np.interp(end, t, amp)))
    values = check_amplitudes(amplitudes)
    lags = [lag_time(t, amp, start, 0.0, values[0])]
    for code in range(1, TOP_CODE + 1):
        lags.append(lag_time(t, amp, start + code * step, values[code - 1], values[code]))
    return values, lags


def check_lags(lags):
    """Mean lag, once every step's lag lies in LAG_RANGE."""
    low, high = LAG_RANGE
    if not lags or not all(low <= value <= high for value in lags):
        raise BenchError("the model's lag is outside 10 to 20 ns: "
                         + " ".join(f"{value * 1e9:.2f}" for value in lags) + " ns")
    return float(np.mean(lags))


# DECKS

def source_lines(name, node, events, vdd=VDD):
    """PWL source from (time, level) events, each a 100 ps edge.

    The source starts low, or at the level of an event at t = 0, which then holds from the operating point.
    """
    events = list(events)
    level = 0
    if events and events[0][0] <= 0:
        level = events.pop(0)[1]
    points = [f"0 {level * vdd:g}"]
    for time, new in events:
        if new != level:
            points.append(f"{time:.6g} {level * vdd:g} {time + EDGE:.6g} {new * vdd:g}")
            level = new
    return f"{name} {node} 0 pwl({' '.join(points)})"


def model_lines(vtrip=None):
    bank = [(BANK_CODE >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    bank_sources = "\n".join(f"vbank{4 - index} bank{4 - index} 0 {bit * VDD:g}" for index, bit in enumerate(bank))
    return f"""* OSCILLATOR MODEL
{bank_sources}
nosc en tail2 tail1 tail0 bank4 bank3 bank2 bank1 bank0 freq amp flag_model kosvel
.model kosvel kosvel_model vlogic={VDD:g}{"" if vtrip is None else f" vtrip={vtrip:.6g}"}
"""


def calibration_deck(osdi, wave):
    events = {2: [], 1: [], 0: []}
    for code in range(1, TOP_CODE + 1):
        time = CALIBRATION_START + code * CALIBRATION_STEP
        for bit in (2, 1, 0):
            events[bit].append((time, (code >> bit) & 1))
    tails = "\n".join(source_lines(f"vtail{bit}", f"tail{bit}", events[bit]) for bit in (2, 1, 0))
    stop = CALIBRATION_START + (TOP_CODE + 1) * CALIBRATION_STEP + 1e-9
    return f"""Kosvel oscillator model, amplitude at each tail code
{source_lines("ven", "en", [(CALIBRATION_START, 1)])}
{tails}
{model_lines()}
.control
pre_osdi {osdi}
set num_threads=1
tran 0.5n {stop:.6g} 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata {wave} v(amp)
.endc
.end
"""


def forced_lines(code):
    lines = []
    for bit in (2, 1, 0):
        lines += [f"vforce{bit} force{bit}_source 0 {((code >> bit) & 1) * VDD:g}",
                  f"rforce{bit} force{bit}_source test_tail{bit} 100",
                  f"cforce{bit} test_tail{bit} 0 10f"]
    return "\n".join(lines)


def search_deck(osdi, logic, wave, vtrip, en_events, rst_events, stop, test_events=(), forced=0):
    return f"""Kosvel tail search around the oscillator model, vtrip {vtrip:.4f} Vpp
.param vdd={VDD:g} period={PERIOD:g}

* SOURCES
* Each logic source has 100 ps edges and drives its bridge through 100 ohm.
vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {{period/2-{EDGE:g}}} {{period}})
{source_lines("vreset", "rst_source", rst_events)}
{source_lines("ven", "en_source", en_events)}
{source_lines("vtest", "test_source", test_events)}
rclk clk_source clk 100
rreset rst_source rst_n 100
ren en_source en 100
rtest test_source test_en 100
cclk clk 0 10f
creset rst_n 0 10f
cen en 0 10f
ctest test_en 0 10f

* FORCED CODE
{forced_lines(forced)}

* LOGIC
{controller_lines(logic, "tail2 tail1 tail0")}
cfail fail 0 5f
cdone done 0 5f
ctail2 tail2 0 5f
ctail1 tail1 0 5f
ctail0 tail0 0 5f

{model_lines(vtrip)}
* comparator output
rflag flag_model flag 1k
cflag flag 0 50f

.control
pre_osdi {osdi}
set num_threads=1
tran 0.1n {stop:.6g} 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata {wave} v(clk) v(rst_n) v(en) v(test_en) v(flag) v(amp) v(tail2) v(tail1) v(tail0) v(done) v(fail)
.endc
.end
"""


# SIMULATION

def require(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not installed")


def run_tool(command, folder, log_name, timeout=None):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        text = "".join(part.decode(errors="replace") for part in (expired.stdout, expired.stderr) if part)
        (Path(folder) / log_name).write_text(text)
        raise
    text = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed with status {result.returncode}, see {Path(folder) / log_name}")
    return text


def build(folder, root=ROOT):
    for tool in ("iverilog", "vvp", "openvaf", "ngspice"):
        require(tool)
    sources = [root / "benches" / "cosim" / "kosvel_ctrl_cosim.sv", root / "rtl" / "kosvel_ctrl.sv"]
    model = root / "model" / "kosvel.va"
    for path in (*sources, model):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    logic = folder / "kosvel_ctrl_cosim.vvp"
    osdi = folder / "kosvel.osdi"
    run_tool(["iverilog", "-g2012", "-Wall", "-s", "kosvel_ctrl_cosim", "-o", str(logic), *map(str, sources)],
             folder, "iverilog.log")
    run_tool(["openvaf", str(model), "-o", str(osdi)], folder, "openvaf.log")
    return logic, osdi


def simulate(folder, name, text, timeout=SIMULATION_TIMEOUT):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    try:
        log = run_tool(["ngspice", "-b", str(deck)], folder, log_path.name, timeout)
    except subprocess.TimeoutExpired:
        log = log_path.read_text()
        if cosim_unloaded(log):
            raise BenchError(f"{name}: d_cosim did not load the controller, see {log_path}") from None
        raise BenchError(f"{name}: ngspice gave no result in {timeout} s, see {log_path}") from None
    if "Error" in log or "error:" in log or "simulation(s) aborted" in log:
        raise BenchError(f"{name}: ngspice reported an error, see {log_path}")
    if cosim_unloaded(log):
        raise BenchError(f"{name}: d_cosim did not load the controller, see {log_path}")
    try:
        return read_wrdata(folder / f"{name}.txt")
    except MeasureError as error:
        raise BenchError(f"{name}: {error}") from error


# CASES

@dataclass
class Case:
    name: str
    kind: str                       # plain, en_mid, en_pulse, en_done, reset or forced
    trip_code: int                  # code whose amplitude step holds vtrip; 8 is above code 7
    share: float                    # how far up that step
    en_events: list
    stop: float
    rst_events: list = field(default_factory=lambda: [(RESET_RELEASE, 1)])
    test_events: list = field(default_factory=list)
    forced: int = 0                 # test_tail while test_en is high


def plain(name, trip_code, share=0.5):
    return Case(name, "plain", trip_code, share, [(EN_RISE, 1)], EN_RISE + (SEARCH_CLOCKS + 3) * PERIOD)


EN_DROP_MID = EN_RISE + 14 * PERIOD + 9e-9
EN_BACK_MID = EN_DROP_MID + 12 * PERIOD - 2e-9
EN_DROP_DONE = EN_RISE + 24 * PERIOD + 13e-9
EN_BACK_DONE = EN_DROP_DONE + 10 * PERIOD
RESET_MID = EN_RISE + 14 * PERIOD + 7e-9
RESET_BACK = RESET_MID + 2 * PERIOD + 4e-9

# The pulse starts 2 ns after the rising edge that follows the step to code 2
# and ends before the falling edge, so a sampled en never sees it.
EN_PULSE = FIRST_EDGE + 18 * PERIOD + 2e-9
EN_PULSE_BACK = EN_PULSE + 5e-9

FORCED_CODE = 4
TEST_RELEASE = EN_RISE + 20 * PERIOD + 11e-9
# d_cosim drives its outputs from the first time step on, never in the operating
# point, so the forced code reaches the pins about 0.1 ns into the run.
FORCED_FROM = 1e-9


def cases(lag):
    # The late flag crosses vtrip one clock after its code is set, through the model's lag.
    late = 1 - math.exp(-PERIOD / lag)
    return [
        plain("first flag at code 0", 0),
        plain("first flag at code 3", 3),
        plain("first flag at code 7", 7),
        plain("flag never set", TOP_CODE + 1),
        plain("late flag at code 4", 4, late),
        Case("en dropped mid-search", "en_mid", 5, 0.5, [(EN_RISE, 1), (EN_DROP_MID, 0), (EN_BACK_MID, 1)],
             EN_BACK_MID + (SEARCH_CLOCKS + 3) * PERIOD),
        Case("en dropped after done", "en_done", 2, 0.5, [(EN_RISE, 1), (EN_DROP_DONE, 0), (EN_BACK_DONE, 1)],
             EN_BACK_DONE + 16 * PERIOD),
        Case("rst_n mid-search", "reset", 4, 0.5, [(EN_RISE, 1)], RESET_BACK + (RESET_CLOCKS + SEARCH_CLOCKS + 3) * PERIOD,
             [(RESET_RELEASE, 1), (RESET_MID, 0), (RESET_BACK, 1)]),
        Case("en-low pulse shorter than a clock mid-search", "en_pulse", 2, 0.5,
             [(EN_RISE, 1), (EN_PULSE, 0), (EN_PULSE_BACK, 1)], EN_PULSE_BACK + (SEARCH_CLOCKS + 3) * PERIOD),
        # The forced code trips the flag, so a search running behind test_en would set done.
        Case("forced code, then released into a search", "forced", 2, 0.5, [(EN_RISE, 1)],
             TEST_RELEASE + (RESET_CLOCKS + SEARCH_CLOCKS + 3) * PERIOD,
             test_events=[(0, 1), (TEST_RELEASE, 0)], forced=FORCED_CODE),
    ]


# CHECKS

def clocks_between(edges, start, stop):
    """Rising edges after start up to and including stop."""
    return int(np.count_nonzero((edges > start) & (edges <= stop + 1e-12)))


def search_checks(edges, states, start, stop, limit, expect_end, cleared=False):
    """Checks of one stretch of search from start (en, reset or test_en release) to stop.

    cleared takes the search as starting from code 0, where the outputs before start were forced.
    """
    checks = []
    inside = [(edge, state) for edge, state in zip(edges, states) if start < edge <= stop]
    if not inside:
        return [("clock edges in the search", False, "none")]

    unknown = [edge for edge, state in inside if not state.known]
    checks.append(("outputs known", not unknown,
                   f"unknown at {len(unknown)} edges" if unknown else "known at every edge"))
    if unknown:
        return checks

    before = State(start, 0, 0, 0) if cleared else state_before(edges, states, start)
    if before.known:
        steps = [(start, before.code)] + [(edge, state.code) for edge, state in inside]
    else:
        steps = [(edge, state.code) for edge, state in inside]
    moves = [(edge, previous, code) for (_, previous), (edge, code) in zip(steps, steps[1:]) if code != previous]
    jumps = [f"{previous} to {code}" for _, previous, code in moves if code != previous + 1]
    checks.append(("code steps by one", not jumps, ", ".join(jumps) if jumps else f"{len(moves)} steps"))
    if moves:
        first = clocks_between(edges, start, moves[0][0])
        checks.append((f"first step after the {WAIT_CLOCKS}-clock wait", first >= WAIT_CLOCKS,
                       f"{first} clocks"))

    ended = [edge for edge, state in inside if state.done or state.fail]
    if expect_end:
        if ended:
            clocks = clocks_between(edges, start, ended[0])
            checks.append((f"search ends within {limit} clocks", clocks <= limit, f"{clocks} clocks"))
        else:
            checks.append(("search ends", False, "neither done nor fail"))
    else:
        checks.append(("search still open", not ended, "ended" if ended else "open"))
    return checks


def state_before(edges, states, time):
    earlier = [state for edge, state in zip(edges, states) if edge + SAMPLE_DELAY < time]
    if not earlier:
        return State(time, 0, 0, 0)
    return earlier[-1]


def final_checks(states, expected_code):
    last = states[-1]
    want_code = TOP_CODE if expected_code is None else expected_code
    want_done = int(expected_code is not None)
    result = (f"tail {last.code} done {last.done} fail {last.fail}, "
              f"expected tail {want_code} done {want_done} fail {1 - want_done}")
    ok = (last.code, last.done, last.fail) == (want_code, want_done, 1 - want_done)
    return [("final code and status", ok, result)]


def judge(case, wave, expected_code, vdd=VDD):
    edges, states = clock_states(wave, vdd)
    en_rise = rising_edges(wave, "v(en)", vdd)
    en_fall = falling_edges(wave, "v(en)", vdd)
    rst_rise = rising_edges(wave, "v(rst_n)", vdd)
    rst_fall = falling_edges(wave, "v(rst_n)", vdd)
    if en_rise.size == 0 or rst_rise.size == 0:
        raise BenchError(f"{case.name}: en or rst_n never rose")
    if case.kind in ("en_mid", "en_pulse", "en_done") and (en_fall.size == 0 or en_rise.size < 2):
        raise BenchError(f"{case.name}: en was not dropped and raised again")
    end = wave["time"][-1]
    checks = []

    # outputs clear while reset is low, before the first release too
    if case.kind != "forced":
        start = state_at(wave, rst_rise[0] - CLEAR_DELAY, vdd)
        checks.append(("outputs clear before release", (start.code, start.done, start.fail) == (0, 0, 0),
                       f"tail {start.code} done {start.done} fail {start.fail}"))

    if case.kind in ("en_mid", "en_pulse"):
        # A pulse must hold the code from its start, a longer drop from the next edges on.
        hold_start = en_fall[0] if case.kind == "en_pulse" else en_fall[0] + 2 * PERIOD
        hold_end = en_rise[1] + WAIT_CLOCKS * PERIOD
        held = state_at(wave, hold_start, vdd)
        checks += search_checks(edges, states, en_rise[0], en_fall[0], SEARCH_CLOCKS, False)
        checks.append(("outputs held while en is low",
                       steady(wave, OUTPUTS, hold_start, hold_end, vdd=vdd),
                       f"tail {held.code} from {hold_start * 1e9:.1f} to {hold_end * 1e9:.1f} ns"))
        checks.append(("flag low while en is low", flag_fell(wave, en_fall[0], en_rise[1], vdd), ""))
        checks += search_checks(edges, states, en_rise[1], end, SEARCH_CLOCKS, True)
    elif case.kind == "forced":
        release = falling_edges(wave, "v(test_en)", vdd)
        if release.size == 0:
            raise BenchError(f"{case.name}: test_en was never released")
        release = release[0]
        forced = [(name, (case.forced >> bit) & 1) for name, bit in zip(TAILS, (2, 1, 0))]
        held = all(steady(wave, [name], FORCED_FROM, release - CLEAR_DELAY, level, vdd) for name, level in forced)
        checks.append((f"tail at the forced code {case.forced} while test_en is high", held,
                       f"from {FORCED_FROM * 1e9:.0f} to {(release - CLEAR_DELAY) * 1e9:.1f} ns"))
        checks.append(("done and fail low while forced",
                       steady(wave, ["v(done)", "v(fail)"], 0, release - CLEAR_DELAY, 0, vdd), ""))
        cleared = state_at(wave, release + CLEAR_DELAY, vdd)
        checks.append((f"tail 0 {CLEAR_DELAY * 1e9:.0f} ns after test_en falls",
                       (cleared.code, cleared.done, cleared.fail) == (0, 0, 0),
                       f"tail {cleared.code} done {cleared.done} fail {cleared.fail}"))
        checks += search_checks(edges, states, release, end, RESET_CLOCKS + SEARCH_CLOCKS, True, cleared=True)
    elif case.kind == "en_done":
        checks += search_checks(edges, states, en_rise[0], en_fall[0], SEARCH_CLOCKS, True)
        finished = [edge for edge, state in zip(edges, states) if state.known and (state.done or state.fail)]
        if finished:
            from_time = finished[0] + SAMPLE_DELAY
            checks.append(("outputs held after done, through en low and high again",
                           steady(wave, OUTPUTS, from_time, end, vdd=vdd),
                           f"from {from_time * 1e9:.1f} to {end * 1e9:.1f} ns"))
        else:
            checks.append(("outputs held after done, through en low and high again", False, "never done"))
        checks.append(("flag low while en is low", flag_fell(wave, en_fall[0], en_rise[1], vdd), ""))
    elif case.kind == "reset":
        if rst_fall.size == 0 or rst_rise.size < 2:
            raise BenchError(f"{case.name}: rst_n was not pulsed")
        checks += search_checks(edges, states, en_rise[0], rst_fall[0], SEARCH_CLOCKS, False)
        cleared = state_at(wave, rst_fall[0] + CLEAR_DELAY, vdd)
        checks.append((f"outputs clear {CLEAR_DELAY * 1e9:.0f} ns after rst_n falls",
                       (cleared.code, cleared.done, cleared.fail) == (0, 0, 0),
                       f"tail {cleared.code} done {cleared.done} fail {cleared.fail}"))
        checks.append(("outputs held clear while rst_n is low",
                       steady(wave, OUTPUTS, rst_fall[0] + CLEAR_DELAY, rst_rise[1], 0, vdd), ""))
        checks += search_checks(edges, states, rst_rise[1], end, RESET_CLOCKS + SEARCH_CLOCKS, True)
    else:
        checks += search_checks(edges, states, en_rise[0], end, SEARCH_CLOCKS, True)

    checks += final_checks(states, expected_code)
    return checks


def flag_fell(wave, start, stop, vdd=VDD):
    """The flag reaches a low level at some time inside [start, stop]."""
    t = wave["time"]
    inside = (t >= start) & (t <= stop)
    return bool(np.any(wave["v(flag)"][inside] < 0.25 * vdd))


# MAIN

def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    logic, osdi = build(folder)

    amplitudes, lags = calibrate(simulate(folder, "calibration", calibration_deck(osdi, "calibration.txt")))
    lag = check_lags(lags)

    figures = {f"amp_code{code}_vpp": value for code, value in enumerate(amplitudes)}
    figures["lag_ns"] = lag * 1e9
    failures = 0
    report = []
    for index, case in enumerate(cases(lag)):
        vtrip = threshold(amplitudes, case.trip_code, case.share)
        expected = first_code_above(amplitudes, vtrip)
        name = f"case{index}"
        deck = search_deck(osdi, logic, f"{name}.txt", vtrip, case.en_events, case.rst_events, case.stop,
                           case.test_events, case.forced)
        checks = judge(case, simulate(folder, name, deck), expected)
        missed = [check for check in checks if not check[1]]
        failures += len(missed)
        report.append((case, vtrip, checks, missed))
        figures[f"{name}_vtrip_vpp"] = vtrip

    for case, vtrip, checks, missed in report:
        print(f"{case.name}, vtrip {vtrip:.4f} Vpp: {'miss' if missed else 'pass'}")
        for label, ok, detail in checks:
            print(f"    {'ok  ' if ok else 'MISS'} {label}" + (f" ({detail})" if detail else ""))
    figures["cases"] = len(report)
    figures["failures"] = failures
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    try:
        figures = run(folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
