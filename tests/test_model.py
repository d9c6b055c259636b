import numpy as np
import pytest

from savro import model


def synthetic_blocks():
    """Made-up blocks with round numbers: a ring of 20 /V through 16 MHz at 0.4 V, a comparator balanced at
    16 MHz, Rz 1 Mohm with CP 4 pF, a VCO of 2 MHz/V and a converter of 0.16/(62.5 pF f)."""
    vdd = np.linspace(0.2, 0.6, 21)
    ring = model.fit_ring(vdd, 16e6 * np.exp(20 * (vdd - 0.4)), 1e-6 * np.exp(10 * (vdd - 0.4)))
    vp = np.linspace(0.5, 2.5, 9)
    f_vco = 5e6 - 2e6 * vp
    f_vco[-1] = 0.2e6
    r_out = 0.16 / (62.5e-12 * f_vco) + 10
    vco = model.fit_vco(vp, f_vco, (3.1 / 5 - 0.4) / r_out, 3.1, 0.4)
    comp = {"fast": model.fit_comparator(20e6, 40e-9, 12e6, -40e-9, 0.6e-6)}
    comp["fast"]["f_ref"] = 16e6
    comp["fast"]["tau"] = 1e-9
    comp["fast"]["dead"] = 0.0
    return {"ring": ring, "vco": vco, "comp": comp, "filter": {"rz": 1e6, "cp": 4e-12, "cvp": 1e-15, "g": 0.0},
            "clamp": 2.3}


def test_ring_recovers_vdd_and_gain():
    blocks = synthetic_blocks()
    assert model.ring_vdd(blocks["ring"], 16e6) == pytest.approx(0.4, abs=1e-4)
    assert model.ring_gain(blocks["ring"], 0.4) == pytest.approx(20 * 16e6, rel=1e-3)


def test_ring_rejects_a_garbled_curve():
    vdd = np.linspace(0.2, 0.6, 21)
    f = 16e6 * np.exp(20 * (vdd - 0.4))
    f[10] *= 3
    with pytest.raises(model.ModelError):
        model.fit_ring(vdd, f, np.ones_like(vdd) * 1e-6)
    with pytest.raises(model.ModelError):
        model.fit_ring(vdd[:4], f[:4], np.ones(4))


def test_comparator_balance_and_gain_in_both_orders():
    comp = model.fit_comparator(20e6, 40e-9, 12e6, -40e-9, 0.6e-6)
    assert comp["f_bal"] == pytest.approx(16e6)
    assert comp["gain"] == pytest.approx(1e-14)
    swapped = model.fit_comparator(12e6, -40e-9, 20e6, 40e-9, 0.6e-6)
    assert swapped["f_bal"] == pytest.approx(16e6)
    with pytest.raises(model.ModelError):
        model.fit_comparator(20e6, -40e-9, 12e6, 40e-9, 0.6e-6)
    assert model.comparator_current(comp, 64e6) == pytest.approx(0.15e-6)


def test_lag_recovers_a_known_dead_time_and_time_constant():
    cycle, before, after = 1e-6, 10e-9, -20e-9
    k = np.arange(12)
    for dead, tau in ((0.3e-6, 0.7e-6), (1.2e-6, 2e-6)):
        step = before + (after - before) * model.step_share(k, cycle, dead, tau)
        fitted_dead, fitted_tau, start, settled = model.fit_lag(step, 0.9 * before, cycle)
        assert fitted_dead == pytest.approx(dead, rel=0.01)
        assert fitted_tau == pytest.approx(tau, rel=0.01)
        assert start == pytest.approx(before, rel=1e-3)
        assert settled == pytest.approx(after, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_lag(np.array([1, -1, 1, -1, 1, -1]) * 1e-8, 0.0, cycle)


def test_filter_fit_recovers_known_parts():
    freq = np.logspace(2, 7, 40)
    truth = {"rz": 1e6, "cp": 4e-12, "cvp": 0.3e-12, "g": 0.5e-9}
    z = model.filter_impedance(truth, 2j * np.pi * freq)
    fit = model.fit_filter(freq, z)
    for key, value in truth.items():
        assert fit[key] == pytest.approx(value, rel=0.01)


def test_converter_resistance_from_held_vdd():
    blocks = synthetic_blocks()
    assert model.converter_resistance(blocks["vco"], 1e6) == pytest.approx(0.16 / 62.5e-6 + 10, rel=1e-6)


def test_lock_meets_the_load():
    blocks = synthetic_blocks()
    point = model.lock(blocks, "fast", 100e-6)
    assert point["locked"]
    need = 100e-6 + float(blocks["ring"]["current"](point["vdd"]))
    delivered = model.converter_current(blocks["vco"], point["f_vco"], point["vdd"])
    assert delivered == pytest.approx(need, rel=1e-4)
    assert not model.lock(blocks, "fast", 0.0)["locked"]


def test_phase_margin_of_a_known_loop():
    """With a negligible node capacitance the margin is that of an integrator, the filter's zero, the
    domain's pole and the pure delay, each read off at the crossover."""
    blocks = synthetic_blocks()
    point = model.lock(blocks, "fast", 100e-6)
    fc, pm = model.phase_margin(blocks, point)
    gain = model.loop_gain(blocks, point, fc)
    assert abs(gain) == pytest.approx(1, rel=1e-6)
    f_zero = 1 / (2 * np.pi * 1e6 * 4e-12)
    r_out = model.converter_resistance(blocks["vco"], point["f_vco"])
    g_ring = 10 * float(blocks["ring"]["current"](point["vdd"]))
    f_pole = (1 / r_out + g_ring) / (2 * np.pi * model.C_DOMAIN)
    delay = 1 / (2 * point["f_vco"])
    expected = (90 + np.degrees(np.arctan(fc / f_zero)) - np.degrees(np.arctan(fc / f_pole))
                - 360 * fc * delay)
    assert pm == pytest.approx(expected, abs=0.5)


def test_cycle_model_locks_near_the_operating_point():
    blocks = synthetic_blocks()
    point = model.lock(blocks, "fast", 100e-6)
    run = model.simulate(blocks, "fast", 100e-6, 200e-6, vdd0=point["vdd"], z0=point["vp"])
    late = run[run[:, 0] > 150e-6]
    middle = late[:, 1] - late[:, 4] / 2
    assert np.mean(middle) == pytest.approx(point["vdd"], abs=0.01)


def test_sections_split_the_packet_and_keep_the_lock():
    blocks = synthetic_blocks()
    point = model.lock(blocks, "fast", 100e-6)
    packets = []
    for sections in (1, 5):
        planned = {**blocks, "plan": {"sections": sections}}
        run = model.simulate(planned, "fast", 100e-6, 100e-6, vdd0=point["vdd"], z0=point["vp"])
        late = run[run[:, 0] > 60e-6]
        packets.append(np.mean(late[:, 4]))
        assert np.mean(late[:, 1] - late[:, 4] / 2) == pytest.approx(point["vdd"], abs=0.01)
    # the single section's sawtooth dips further, so each of its packets starts from a lower VDD
    assert packets[1] == pytest.approx(packets[0] / 5, rel=0.15)


def test_bleed_and_a_lower_clamp_give_a_lock_at_no_load():
    blocks = synthetic_blocks()
    assert not model.lock(blocks, "fast", 0.0)["locked"]
    planned = {**blocks, "plan": {"clamp_f": 0.05e6, "bleed_start": 0.3e6, "bleed_max": 30e-6}}
    point = model.lock(planned, "fast", 0.0)
    assert point["locked"] and point["light"]
    delivered = model.converter_current(blocks["vco"], point["f_vco"], point["vdd"])
    ring = float(blocks["ring"]["current"](point["vdd"]))
    assert delivered == pytest.approx(point["bleed"] + ring, rel=1e-4)
    assert point["vp"] < model.clamp_vp(planned)


def test_a_front_chain_that_reads_a_racing_replica_as_slow_holds_the_loop_at_full_speed():
    blocks = synthetic_blocks()
    held = model.simulate({**blocks, "plan": {"chain_top": 10.0}}, "fast", 100e-6, 20e-6, vdd0=0.0, z0=0.0)
    freed = model.simulate(blocks, "fast", 100e-6, 20e-6, vdd0=0.0, z0=0.0)
    assert held[-1, 3] > 10 * 16e6
    assert held[-1, 2] < 0.1
    assert freed[-1, 2] > held[-1, 2] + 0.5
