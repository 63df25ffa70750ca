import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kosvel import model
from kosvel.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def case(name):
    return json.loads((CASES / name).read_text())


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    # Compiled from the source on every test run, so the tests never see a stale build.
    path = tmp_path_factory.mktemp("model") / "kosvel.osdi"
    subprocess.run(["openvaf", str(model.SOURCE), "-o", str(path)], check=True, capture_output=True)
    return path


def operating_point(osdi, folder, parameters, **cases):
    return model.run_model(parameters, cases, osdi, folder)


def lossless(inductance, capacitance):
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance)) / 1e9


# SOLVER KNOWN ANSWERS

def test_q10_tank_is_half_a_percent_below_f0(osdi, tmp_path):
    parameters = model.read_parameters(CASES / "model_q10_tank.json")
    ghz, _ = operating_point(osdi, tmp_path, parameters, q10=(0, 4, 1))["q10"]
    f0 = lossless(2.5e-9, 1.6e-12)
    assert ghz / f0 - 1 == pytest.approx(-0.0050, abs=0.0001)


def test_two_resonators_give_the_lower_root(osdi, tmp_path):
    # 2.5 nH beside 1.233 pF and beside 22 nH in series with 0.1 pF: roots at 2.6167 and 3.717 GHz
    parameters = model.read_parameters(CASES / "model_two_roots.json")
    ghz, _ = operating_point(osdi, tmp_path, parameters, two=(0, 4, 1))["two"]
    assert ghz == pytest.approx(2.6167, abs=0.0005)


def test_coil_ends_without_substrate_loss_add_their_oxide_capacitance(osdi, tmp_path):
    # The two-root case again, with 0.2 pF of the drain capacitance and half of each gate
    # capacitance moved into coil ends that have no substrate resistance.
    parameters = model.read_parameters(CASES / "model_two_roots.json") | {
        "cd_lo": 1.033e-12, "cd_hi": 1.033e-12, "c_ox_tank": 0.2e-12, "c_ox_drain": 0.2e-12,
        "cg_lo": 0.1e-12, "cg_hi": 0.1e-12, "c_ox_gate": 0.1e-12, "c_sub_gate": 1e-12}
    ghz, _ = operating_point(osdi, tmp_path, parameters, ends=(0, 4, 1))["ends"]
    assert ghz == pytest.approx(2.6167, abs=0.0005)


def test_coil_ends_and_gate_paths_meet_their_circuit(osdi, tmp_path):
    # An ngspice AC run of the same parts as discrete R, L and C puts Im Y = 0 at
    # 2.534615 GHz, where Re Y is 2.610685 mS.
    parameters = model.read_parameters(CASES / "model_coil_ends.json")
    ghz, vpp = operating_point(osdi, tmp_path, parameters, ends=(0, 4, 1))["ends"]
    assert ghz == pytest.approx(2.534615, rel=2e-6)
    # peak current 0.7 I into the whole loss at vpp / 2
    assert vpp == pytest.approx(2 * 0.7 * 2.34e-3 / 2.610685e-3, rel=1e-5)


def test_bank_bits_count_from_bank0_and_pairs_add_when_both_are_on(osdi, tmp_path):
    parameters = model.read_parameters(CASES / "model_bank.json")
    found = operating_point(osdi, tmp_path, parameters, b01=(1, 4, 1), b16=(16, 4, 1), b24=(24, 4, 1))
    assert found["b01"][0] == pytest.approx(lossless(2.5e-9, 1.62e-12), rel=1e-5)
    assert found["b16"][0] == pytest.approx(lossless(2.5e-9, 1.92e-12), rel=1e-5)
    assert found["b24"][0] == pytest.approx(lossless(2.5e-9, 2.07e-12), rel=1e-5)


def test_amplitude_meets_the_coil_loss(osdi, tmp_path):
    parameters = model.read_parameters(CASES / "model_q10_tank.json")
    found = operating_point(osdi, tmp_path, parameters, t4=(0, 4, 1), t3=(0, 3, 1))
    for name, tail_current in (("t4", 2.34e-3), ("t3", 2.08e-3)):
        ghz, vpp = found[name]
        reactance = 2 * math.pi * ghz * 1e9 * 2.5e-9
        loss = 3.9528 / (3.9528 ** 2 + reactance ** 2) + 1e-4
        # peak current 0.7 I into the loss at vpp / 2
        assert vpp == pytest.approx(2 * 0.7 * tail_current / loss, rel=1e-4)


def test_low_tail_code_adds_its_drain_capacitance(osdi, tmp_path):
    # 0.1 pF more at tail code 0; code 7 lies 0.75 of the way back beyond code 4
    parameters = model.read_parameters(CASES / "model_q10_tank.json") | {"dcd_lo": 0.1e-12, "dcd_hi": 0.1e-12}
    found = operating_point(osdi, tmp_path, parameters, t0=(0, 0, 1), t4=(0, 4, 1), t7=(0, 7, 1))
    for name, capacitance in (("t0", 1.7e-12), ("t4", 1.6e-12), ("t7", 1.525e-12)):
        lossy = lossless(2.5e-9, capacitance) * math.sqrt(1 - 3.9528 ** 2 * capacitance / 2.5e-9)
        assert found[name][0] == pytest.approx(lossy, rel=1e-5), name


def test_enable_low_gives_no_amplitude_and_no_flag(osdi, tmp_path):
    parameters = model.read_parameters(CASES / "model_q10_tank.json")
    text = model.run("off", model.model_deck(parameters, {"off": (0, 4, 0)}, osdi), tmp_path, kind="model")
    values = model.printed(text, ["amp_off_out", "flag_off_out", "freq_off_out"])
    assert values["amp_off_out"] == pytest.approx(0, abs=1e-9)
    assert values["flag_off_out"] == pytest.approx(0, abs=1e-6)
    assert values["freq_off_out"] > 2


def test_amplitude_lags_the_enable_and_raises_the_flag(osdi, tmp_path):
    parameters = model.read_parameters(CASES / "model_q10_tank.json")
    ghz, vpp = operating_point(osdi, tmp_path, parameters, on=(0, 4, 1))["on"]
    deck = "\n".join([
        "Kosvel model lag", model.model_card(parameters | {"tau": 15e-9, "vtrip": 0.5 * vpp}),
        "Ven en 0 pwl(0 0 10n 0 10.01n 1.2)", "Vhigh high 0 1.2", "Vlow low 0 0",
        "N1 en high low low low low low low low freq amp flag kv",
        ".control", f"pre_osdi {osdi}", "tran 0.05n 80n",
        "meas tran at_tau find v(amp) at=25.01n", "meas tran flag_time when v(flag)=0.6 rise=1",
        "print at_tau flag_time", ".endc", ".end", ""])
    values = model.printed(model.run("lag", deck, tmp_path, kind="model"), ["at_tau", "flag_time"])
    assert values["at_tau"] / vpp == pytest.approx(1 - math.exp(-1), abs=0.005)
    # the flag rises where the amplitude passes half its final value
    assert values["flag_time"] - 10.01e-9 == pytest.approx(15e-9 * math.log(2), rel=0.02)


def tank_admittance(parameters, ghz, vpp, bank, tail):
    hz = ghz * 1e9
    w = 2 * math.pi * hz
    on = [bank >> bit & 1 for bit in range(5)]
    bank_c = sum(parameters[f"c_bit{bit}"] * on[bit] for bit in range(5))
    bank_c += sum(parameters[f"c_pair{low}{high}"] * on[low] * on[high] for low, high in model.PAIRS)
    bank_g = sum(parameters[f"g_bit{bit}"] * on[bit] for bit in range(5)) * (hz / parameters["f_bank"]) ** 2
    rest = (model.tank_coil_admittance(hz, parameters) + model.drain_ends(hz, parameters)
            + 1j * w * (parameters["c_load"] + bank_c) + parameters["g_load"] + bank_g)
    core = model.core_admittance(parameters, hz, vpp)
    current = parameters["i_fixed"] + sum(parameters[f"i_bit{bit}"] for bit in range(3) if tail >> bit & 1)
    step = (current - parameters["i_code4"]) / (parameters["i_code0"] - parameters["i_code4"])
    share = (vpp - parameters["vpp_lo"]) / (parameters["vpp_hi"] - parameters["vpp_lo"])
    ratio = parameters["ratio_lo"] + share * (parameters["ratio_hi"] - parameters["ratio_lo"])
    added = parameters["dcd_lo"] + share * (parameters["dcd_hi"] - parameters["dcd_lo"])
    core = core.real * (1 + step * (ratio - 1)) + 1j * (core.imag + step * w * added)
    return rest + core


def test_model_solution_meets_the_fitted_admittances(osdi, tmp_path):
    # The model's frequency and amplitude must zero the admittance that the fit describes.
    parameters = model.read_parameters(CASES / "model_typical.json")
    codes = {"b00": (0, 4, 1), "b21": (21, 4, 1), "t0": (11, 0, 1), "t6": (11, 6, 1)}
    found = operating_point(osdi, tmp_path, parameters, **codes)
    for name, (bank, tail, _) in codes.items():
        ghz, vpp = found[name]
        y = tank_admittance(parameters, ghz, vpp, bank, tail)
        assert abs(y.imag) / (2 * math.pi * ghz * 1e9) < 0.02e-15, name
        assert abs(y.real) * vpp / 2 < 1e-7, name


def test_parameter_out_of_range_fails(osdi, tmp_path):
    parameters = model.read_parameters(CASES / "model_q10_tank.json") | {"tau": 5e-9}
    with pytest.raises(model.SimulationError):
        operating_point(osdi, tmp_path, parameters, q10=(0, 4, 1))


# PARAMETER SETS

@pytest.mark.parametrize("name", ["model_params_garbled.json", "model_params_missing.json",
                                  "model_params_unknown.json", "model_params_text.json",
                                  "model_params_absent.json"])
def test_bad_parameter_set_fails(name):
    with pytest.raises(model.FitError):
        model.read_parameters(CASES / name)


def test_parameter_set_without_a_coil_end_fails():
    parameters = case("model_q10_tank.json")
    del parameters["r_sub_gate"]
    with pytest.raises(model.FitError, match="r_sub_gate"):
        model.check_parameters(parameters)


def test_parameter_names_match_the_source():
    declared = model.model_parameters()
    assert set(model.FITTED) <= declared
    assert {"tau", "vtrip", "vlogic"} <= declared


def test_written_parameters_read_back(tmp_path):
    parameters = case("model_q10_tank.json")
    model.write_parameters(tmp_path / "set.json", parameters)
    assert model.read_parameters(tmp_path / "set.json") == parameters


# PRINTED VALUES

def test_printed_values_are_read_by_name():
    text = (CASES / "model_log_known.log").read_text()
    assert model.printed(text, ["itail_0", "itail_7"]) == {"itail_0": 1.30768e-3, "itail_7": 3.10915e-3}


def test_missing_or_garbled_printed_value_fails():
    text = (CASES / "model_log_garbled.log").read_text()
    with pytest.raises(model.FitError, match="not a number"):
        model.printed(text, ["itail_0"])
    with pytest.raises(model.FitError, match="no value"):
        model.printed(text, ["itail_4"])


# DRIVEN RUNS

def driven_wave(admittance, vpp=1.0, hz=2.4e9, ohm=model.SOURCE_OHM, swap=False):
    t = np.arange(0, 12e-9, 1e-12)
    phasor = vpp / 2 * np.exp(1j * 2 * np.pi * hz * t)
    voltage = phasor.imag
    current = (admittance * phasor).imag
    outp, outn = 1.2 + voltage / 2, 1.2 - voltage / 2
    if swap:
        outp, outn = outn, outp
        current = -current
    return {"time": t, "v(outp)": outp, "v(outn)": outn,
            "v(sp)": outp + current * ohm, "v(sn)": outn - current * ohm}


def test_fundamental_amplitude_and_phase():
    t = np.arange(0, 10e-9, 1e-12)
    v = 0.3 * np.cos(2 * np.pi * 2e9 * t) + 0.1 * np.sin(2 * np.pi * 4e9 * t) + 0.5
    phasor = model.fundamental(t, v, 2e9, 2e-9, 8)
    assert phasor == pytest.approx(0.3, abs=1e-5)
    sine = model.fundamental(t, 0.2 * np.sin(2 * np.pi * 2e9 * t), 2e9, 2e-9, 8)
    assert sine == pytest.approx(-0.2j, abs=1e-5)


def test_fundamental_outside_the_data_fails():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError):
        model.fundamental(t, np.sin(2 * np.pi * 2e9 * t), 2e9, 2e-9, 8)
    with pytest.raises(MeasureError):
        model.fundamental(t[::100], np.sin(2 * np.pi * 2e9 * t[::100]), 2e9, 0, 4)


def test_driven_admittance_keeps_its_sign():
    known = -3e-3 + 1j * 2 * np.pi * 2.4e9 * 1.3e-12
    for swap in (False, True):
        vpp, found = model.driven_admittance(driven_wave(known, swap=swap), 2.4e9)
        assert vpp == pytest.approx(1.0, rel=1e-4)
        assert found.real == pytest.approx(-3e-3, rel=1e-3)
        assert found.imag / (2 * np.pi * 2.4e9) == pytest.approx(1.3e-12, rel=1e-4)


def test_driven_wave_without_the_source_fails():
    wave = driven_wave(1e-3)
    del wave["v(sn)"]
    with pytest.raises(MeasureError):
        model.driven_admittance(wave, 2.4e9)


# COIL ADMITTANCES

def test_substrate_admittance_known_answers():
    hz = 1e10 / (2 * np.pi)
    assert model.substrate_admittance(hz, 1e-12, 100.0, 0.0) == pytest.approx(5e-3 + 5e-3j, rel=1e-12)
    assert model.substrate_admittance(hz, 1e-12, 100.0, 1e-12) == pytest.approx(2e-3 + 6e-3j, rel=1e-12)
    assert model.substrate_admittance(hz, 1e-12, 0.0, 1e-12) == pytest.approx(1e-2j, rel=1e-12)
    assert model.substrate_admittance(hz, 0.0, 100.0, 1e-12) == 0


def test_gate_path_is_both_sides_in_series():
    hz = 1e10 / (2 * np.pi)
    # 10 nH against 0.5 pF is -j100 ohm on each side, so both sides give +j5 mS
    coil = {name: 0.0 for name in model.GATE_COIL} | {"l_gate": 10e-9}
    assert model.gate_path_admittance(hz, coil, 0.0, 0.5e-12) == pytest.approx(5e-3j, rel=1e-12)
    # an end at the gate with no substrate resistance adds its oxide capacitance to the gate
    ends = coil | {"c_ox_gate": 0.2e-12, "c_sub_gate": 1e-12, "c_ox_drain": 1e-12}
    assert model.gate_path_admittance(hz, ends, 0.0, 0.3e-12) == pytest.approx(5e-3j, rel=1e-12)
    assert model.drain_ends(hz, ends) == pytest.approx(5e-3j, rel=1e-12)


# FITS

def test_coil_fit_returns_its_parts():
    hz = np.array(model.COIL_HZ)
    found = model.fit_coil(hz, model.coil_admittance(hz, 2.5e-9, 3.83, 40e-15))
    assert found == pytest.approx((2.5e-9, 3.83, 40e-15), rel=1e-6)


# A coil fit refuses a plain capacitor, a substrate fit a coil, and both a point that is not finite
@pytest.mark.parametrize("fit, good, wrong, bad", [
    (model.fit_coil, lambda hz: model.coil_admittance(hz, 2.5e-9, 3.83, 40e-15),
     lambda hz: 1j * 2 * np.pi * hz * 1e-12, np.nan),
    (model.fit_substrate, lambda hz: model.substrate_admittance(hz, 46e-15, 2.46e3, 21e-15),
     lambda hz: model.coil_admittance(hz, 2.5e-9, 3.83, 40e-15), np.inf),
])
def test_fit_refuses_the_wrong_part_and_a_bad_point(fit, good, wrong, bad):
    hz = np.array(model.COIL_HZ)
    with pytest.raises(model.FitError):
        fit(hz, wrong(hz))
    broken = good(hz)
    broken[1] = bad
    with pytest.raises(model.FitError):
        fit(hz, broken)


def test_substrate_fit_returns_its_parts():
    hz = np.array(model.COIL_HZ)
    found = model.fit_substrate(hz, model.substrate_admittance(hz, 46e-15, 2.46e3, 21e-15))
    assert found == pytest.approx((46e-15, 2.46e3, 21e-15), rel=1e-6)


COIL = {"l_gate": 10.8e-9, "c_gate_coil": 5.3e-15, "c_ox_drain": 37e-15, "r_sub_drain": 2.79e3,
        "c_sub_drain": 19e-15, "c_ox_gate": 40e-15, "r_sub_gate": 2.5e3, "c_sub_gate": 17e-15}
COIL_OHM = 16.0
TANK = {"l_tank": 2.53e-9, "r_tank": 3.76, "c_tank": 12.5e-15, "c_ox_tank": 46e-15, "r_sub_tank": 2.46e3,
        "c_sub_tank": 21e-15}


def test_coils_fit_parts_both_coils():
    hz = np.array(model.COIL_HZ)
    known = TANK | COIL
    measured = {"tank": model.tank_coil_admittance(hz, known),
                "tank_ends": model.end_admittance(hz, known, "tank"),
                "gate": model.coil_admittance(hz, COIL["l_gate"], COIL_OHM, COIL["c_gate_coil"]),
                "drain_end": model.end_admittance(hz, known, "drain"),
                "gate_end": model.end_admittance(hz, known, "gate")}
    found, ohm = model.fit_coils(hz, measured)
    assert set(found) == set(model.TANK_COIL + model.GATE_COIL)
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name
    assert ohm == pytest.approx(COIL_OHM, rel=1e-6)


def test_tail_fit_and_its_bit_order():
    legs = {"i_fixed": 1.3e-3, "i_bit0": 0.26e-3, "i_bit1": 0.52e-3, "i_bit2": 1.04e-3}
    currents = [legs["i_fixed"] + sum(legs[f"i_bit{bit}"] for bit in range(3) if code >> bit & 1)
                for code in range(8)]
    found, misfit = model.fit_tail(currents)
    assert found == pytest.approx(legs, rel=1e-9)
    assert misfit < 1e-9


@pytest.mark.parametrize("currents", [[1e-3] * 8, list(np.linspace(3e-3, 1e-3, 8)), [1e-3, 2e-3]])
def test_tail_fit_refuses_bad_currents(currents):
    with pytest.raises(model.FitError):
        model.fit_tail(currents)


def bank_admittances(bits, pairs, hz=2.4e9):
    w = 2 * np.pi * hz
    admittances = {}
    for code in range(32):
        on = [code >> bit & 1 for bit in range(5)]
        c = 1e-12 + sum(value * on[bit] for bit, value in enumerate(bits))
        c += sum(value * on[low] * on[high] for (low, high), value in pairs.items())
        admittances[code] = 1e-4 * sum(on) + 1j * w * c
    return admittances


def test_bank_fit_returns_bits_and_pairs():
    bits = [26e-15, 56e-15, 103e-15, 196e-15, 370e-15]
    pairs = {(0, 1): -8.7e-15, (3, 4): -21e-15}
    found, misfit = model.fit_bank(bank_admittances(bits, pairs), 2.4e9)
    assert misfit < 1e-20
    for bit, value in enumerate(bits):
        assert found[f"c_bit{bit}"] == pytest.approx(value, rel=1e-6)
        assert found[f"g_bit{bit}"] == pytest.approx(1e-4, rel=1e-6)
    assert found["c_pair01"] == pytest.approx(-8.7e-15, rel=1e-6)
    assert found["c_pair34"] == pytest.approx(-21e-15, rel=1e-6)
    assert found["c_pair12"] == pytest.approx(0, abs=1e-21)


def test_bank_fit_needs_every_code():
    admittances = bank_admittances([26e-15] * 5, {})
    del admittances[17]
    with pytest.raises(model.FitError):
        model.fit_bank(admittances, 2.4e9)


def core_points(known, hz=model.DRIVE_HZ, i_code4=2.34e-3):
    points = {}
    for drive, tag in zip(model.DRIVE_VPP, ("lo", "hi")):
        cd, cg, r = known[f"cd_{tag}"], known[f"cg_{tag}"], known[f"r_gate_{tag}"]
        for f in hz:
            gate = model.gate_path_admittance(f, COIL, r, cg)
            fund = known[f"fund_{tag}"] + known[f"fund_gate_{tag}"] * gate.real
            y = 1j * 2 * np.pi * f * cd + model.drain_ends(f, COIL) + gate - 2 * i_code4 * fund / drive
            points[(drive, f)] = (drive, y)
    return points


KNOWN_CORE = {"cd_lo": 1.05e-12, "cd_hi": 1.08e-12, "cg_lo": 230e-15, "cg_hi": 226e-15,
              "r_gate_lo": 26.0, "r_gate_hi": 20.5, "fund_lo": 0.75, "fund_hi": 0.71,
              "fund_gate_lo": 130.0, "fund_gate_hi": 155.0}


def test_core_fit_returns_the_gate_path_and_the_pair():
    found, misfit = model.fit_core(core_points(KNOWN_CORE), COIL, COIL_OHM, 2.34e-3)
    assert misfit < 1e-9
    for name, value in KNOWN_CORE.items():
        assert found[name] == pytest.approx(value, rel=1e-5), name
    assert (found["vpp_lo"], found["vpp_hi"]) == pytest.approx((0.8, 1.2))


def test_core_fit_ignores_the_order_of_its_points():
    points = core_points(KNOWN_CORE)
    backwards = dict(reversed(list(points.items())))
    assert (model.fit_core(backwards, COIL, COIL_OHM, 2.34e-3)[0]
            == pytest.approx(model.fit_core(points, COIL, COIL_OHM, 2.34e-3)[0]))


def test_core_fit_refuses_a_missing_point_and_a_falling_susceptance():
    points = core_points(KNOWN_CORE)
    del points[(0.8, model.DRIVE_HZ[1])]
    with pytest.raises(model.FitError):
        model.fit_core(points, COIL, COIL_OHM, 2.34e-3)
    inductive = {key: (vpp, y.real - 1j * abs(y.imag)) for key, (vpp, y) in core_points(KNOWN_CORE).items()}
    with pytest.raises(model.FitError):
        model.fit_core(inductive, COIL, COIL_OHM, 2.34e-3)


def test_low_tail_fit_against_the_code4_core():
    parameters = KNOWN_CORE | COIL | {"vpp_lo": 0.8, "vpp_hi": 1.2, "i_code4": 2.34e-3}
    points = {}
    for drive, added, ratio in ((0.8, 9e-15, 0.55), (1.2, 5e-15, 0.47)):
        vpp = drive * 0.997
        y = model.core_admittance(parameters, 2.4e9, vpp)
        y = ratio * y.real + 1j * (y.imag + 2 * np.pi * 2.4e9 * added) + model.drain_ends(2.4e9, COIL)
        points[drive] = (2.4e9, vpp, y)
    found = model.fit_low_tail(points, parameters)
    assert found == pytest.approx({"dcd_lo": 9e-15, "dcd_hi": 5e-15, "ratio_lo": 0.55, "ratio_hi": 0.47}, rel=1e-6)
    del points[1.2]
    with pytest.raises(model.FitError):
        model.fit_low_tail(points, parameters)


# AGREEMENT

def test_error_is_model_over_transistors():
    assert model.error_pct(2.44 * 1.004, 2.44) == pytest.approx(0.4)
    assert model.error_pct(2.44, 2.44 * 1.004) == pytest.approx(-0.3984, abs=1e-4)
    with pytest.raises(model.FitError):
        model.error_pct(2.44, 0.0)


@pytest.mark.parametrize("errors, expected", [({0: -0.3, 16: 0.2}, (0, 0.3)), ({0: 0.2, 16: -0.3}, (16, 0.3)),
                                              ({0: 0.3, 16: -0.2}, (0, 0.3)), ({0: -0.2, 16: 0.3}, (16, 0.3))])
def test_largest_error_is_a_magnitude_in_both_orders(errors, expected):
    assert model.largest_error(errors) == expected
    assert model.largest_error(dict(reversed(list(errors.items())))) == expected


def test_largest_error_of_nothing_fails():
    with pytest.raises(MeasureError):
        model.largest_error({})
    with pytest.raises(MeasureError):
        model.largest_error({0: math.nan})
