"""Sizing equations against hand calculations."""

import math

import numpy as np
import pytest

from artrim import amplifier, sizing

def test_unity_gain_frequency_with_a_second_stage_near_one():
    # 60 uS, A2 = 1 and 2 pF: 60e-6 / (2 pi 2e-12 2) = 2.387 MHz
    assert amplifier.unity_gain_frequency(60e-6, 1.0, 2e-12) == pytest.approx(2.3873e6, rel=1e-4)


def test_unity_gain_frequency_with_a_large_second_stage():
    # A2 = 100 leaves 100/101 of gm1 / (2 pi Cc) = 4.7275 MHz
    assert amplifier.unity_gain_frequency(60e-6, 100.0, 2e-12) == pytest.approx(4.7275e6, rel=1e-4)


def test_output_pole():
    # 250 uS over 2 pF + 0.2 pF + 0.2 pF * 2 pF / 2 pF = 2.4 pF: 16.58 MHz
    assert amplifier.output_pole(200e-6, 50e-6, 0.2e-12, 2e-12, 2e-12) == pytest.approx(16.579e6, rel=1e-4)


def test_output_pole_grows_with_the_miller_capacitor():
    small = amplifier.output_pole(200e-6, 50e-6, 0.2e-12, 2e-12, 0.5e-12)
    large = amplifier.output_pole(200e-6, 50e-6, 0.2e-12, 2e-12, 4e-12)
    assert small < large


def test_second_stage_gain():
    # 200 uS over 2 + 80 + 4.73 uS
    assert amplifier.second_stage_gain(200e-6, 2e-6, 80e-6, 4.73e-6) == pytest.approx(2.3060, rel=1e-4)


def test_cascode_resistance():
    # (1 + 25 uS * 2.5 MOhm) / 0.2 uS + 2.5 MOhm = 320 MOhm
    assert amplifier.cascode_resistance(20e-6, 5e-6, 0.2e-6, 2.5e6) == pytest.approx(320e6, rel=1e-9)


def test_threshold_sigma_of_the_pair():
    # 5.856 mV um over sqrt(40 um2)
    assert amplifier.threshold_sigma("pfet_01v8", 40, 1) == pytest.approx(0.92592e-3, rel=1e-4)


def test_offset_sigma_adds_pairs_in_square():
    # sqrt(2 (1 mV^2 + (0.5 mV)^2)) = 1.5811 mV
    value = amplifier.offset_sigma((1e-3, 1.0), (1e-3, 0.5), (0.0, 0.0))
    assert value == pytest.approx(1.5811e-3, rel=1e-4)


def test_finite_gain_drift_keeps_its_sign():
    assert amplifier.finite_gain_drift(0.05, 1000, 0.3, 10000) == pytest.approx(20e-6)
    assert amplifier.finite_gain_drift(0.05, 10000, 0.3, 1000) == pytest.approx(-295e-6)


def two_stage(frequency, gm1, g1, c1, gm2, g2, c2, cc):
    """The textbook Miller two-stage transfer without nulling resistor, written out as its own polynomials."""
    s = 2j * math.pi * frequency
    numerator = gm1 * (gm2 - s * cc)
    denominator = g1 * g2 + s * (g1 * (c2 + cc) + g2 * (c1 + cc) + gm2 * cc) + s * s * (c1 * c2 + cc * (c1 + c2))
    return numerator / denominator


def test_loop_equals_the_textbook_two_stage_without_nulling_resistor():
    loop = amplifier.Loop(gm1=30e-6, conductance1=3e-9, node1=0.15e-12, resistance=0.0, miller=1e-12, bridge=0.0,
                       gm2=200e-6, conductance2=80e-6, node2=2e-12)
    for frequency in (10.0, 1e5, 3e6, 3e7):
        assert loop.response(frequency) == pytest.approx(two_stage(frequency, 30e-6, 3e-9, 0.15e-12, 200e-6, 80e-6,
                                                                   2e-12, 1e-12), rel=1e-9)
    assert loop.gain == pytest.approx(30e-6 * 200e-6 / (3e-9 * 80e-6))


@pytest.mark.parametrize("gain2", [1.0, 100.0])
def test_loop_crosses_where_the_equation_says(gain2):
    # with C1 and C2 small and G1 tiny, the crossing is gm1 A2 / (2 pi Cc (1 + A2)), less the phase of
    # the right-half-plane zero at gm2 / (2 pi Cc)
    loop = amplifier.Loop(gm1=60e-6, conductance1=1e-12, node1=1e-18, resistance=0.0, miller=2e-12, bridge=0.0,
                       gm2=1e-3, conductance2=1e-3 / gain2, node2=1e-18)
    frequency, margin = loop.crossing()
    zero = 1e-3 / (2 * math.pi * 2e-12)
    assert frequency == pytest.approx(amplifier.unity_gain_frequency(60e-6, gain2, 2e-12), rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(frequency / zero)), abs=0.5)


def test_nulling_resistor_at_one_over_gm2_removes_the_right_half_plane_zero():
    common = dict(gm1=30e-6, conductance1=3e-9, node1=0.15e-12, miller=1e-12, bridge=0.0, gm2=20e-6,
                  conductance2=8e-6, node2=2e-12)
    _, without = amplifier.Loop(resistance=0.0, **common).crossing()
    _, nulled = amplifier.Loop(resistance=1 / 20e-6, **common).crossing()
    _, beyond = amplifier.Loop(resistance=2 / 20e-6, **common).crossing()
    assert without < nulled < beyond


def test_phase_margin_does_not_wrap_past_minus_180():
    # a right-half-plane zero below the crossing and a fold pole take the phase past -180 degrees
    loop = amplifier.Loop(gm1=100e-6, conductance1=1e-9, node1=1e-18, resistance=0.0, miller=1e-12, bridge=0.0,
                       gm2=10e-6, conductance2=1e-6, node2=1e-18, fold_pole=1e6)
    frequency, margin = loop.crossing()
    sweep = np.logspace(0, math.log10(frequency), 400)
    values = [two_stage(value, 100e-6, 1e-9, 1e-18, 10e-6, 1e-6, 1e-18, 1e-12) / (1 + 1j * value / 1e6)
              for value in sweep]
    assert margin < 0
    assert margin == pytest.approx(180 + math.degrees(np.unwrap(np.angle(values))[-1]), abs=0.01)


def test_gate_coupling_lowers_the_crossing():
    common = dict(gm1=30e-6, conductance1=3e-9, node1=0.15e-12, resistance=5e3, miller=1e-12, bridge=20e-15,
                  gm2=200e-6, conductance2=80e-6, node2=2e-12)
    plain, _ = amplifier.Loop(**common).crossing()
    coupled, _ = amplifier.Loop(coupling=100e-6, gate_zero=1e5, **common).crossing()
    assert coupled < plain


def test_crossing_refuses_a_loop_below_one():
    loop = amplifier.Loop(gm1=1e-9, conductance1=1e-6, node1=1e-15, resistance=0.0, miller=1e-12, bridge=0.0,
                       gm2=1e-6, conductance2=1e-3, node2=1e-12)
    with pytest.raises(sizing.SizingError, match="below one"):
        loop.crossing()


def test_capacitor_side_inverts_its_value():
    side = amplifier.capacitor_side(2e-12)
    assert amplifier.capacitor_value(side) == pytest.approx(2e-12, rel=1e-9)


def test_grid():
    assert sizing.snap(1.0024) == pytest.approx(1.0)
    assert sizing.snap(1.0026) == pytest.approx(1.005)
    assert sizing.snap_up(1.0001) == pytest.approx(1.005)
    assert sizing.snap_up(1.005) == pytest.approx(1.005)


def test_drift_terms():
    # 5 mV, 60 % of it from the folded cascode, gm1 1 % lower at 300 mV: 5 mV * 0.6 * (1/0.99 - 1) = 30.3 uV
    # gmb/gm 0.2700 to 0.2704: 5 mV * 0.148 % = 7.4 uV; 50 mV / 1e4 - 300 mV / 1e5 = 2 uV
    tail, body, gain = amplifier.drift_terms(5e-3, 0.6, (100e-6, 99e-6), (0.2700, 0.2704), ((0.05, 1e4), (0.3, 1e5)))
    assert tail == pytest.approx(30.303e-6, rel=1e-4)
    assert body == pytest.approx(7.4074e-6, rel=1e-4)
    assert gain == pytest.approx(2e-6, rel=1e-9)


def test_drift_terms_are_magnitudes_in_both_orders():
    forward = amplifier.drift_terms(5e-3, 0.6, (100e-6, 99e-6), (0.27, 0.2704), ((0.05, 1e4), (0.3, 1e5)))
    backward = amplifier.drift_terms(5e-3, 0.6, (99e-6, 100e-6), (0.2704, 0.27), ((0.05, 1e5), (0.3, 1e4)))
    assert all(term > 0 for term in forward + backward)
    assert backward[2] == pytest.approx(29.5e-6, rel=1e-9)


def test_pair_fingers_come_in_fours_nearest_the_tables_width():
    assert amplifier.pair_fingers(40) == (10.0, 4)
    assert amplifier.pair_fingers(62.5) == (7.81, 8)
    assert amplifier.pair_fingers(87.5) == (10.94, 8)
    assert amplifier.pair_fingers(25) == (7.0, 4)


def constraint(value, limit, kind, name="phase margin"):
    return sizing.Constraint(name, "tt 1.8 V", value, limit, kind, 10.0, "deg")


def test_constraint_just_past_each_kind_of_limit():
    assert constraint(63.0, 63.0, "min").met
    assert not constraint(62.999, 63.0, "min").met
    assert constraint(30.0, 30.0, "max").met
    assert not constraint(30.001, 30.0, "max").met
    assert constraint(62.0, 63.0, "min").describe() == "phase margin at tt 1.8 V: 62 deg, needs >= 63 deg"


def test_worst_by_name_keeps_the_least_slack_in_both_orders():
    low = constraint(61.0, 63.0, "min")
    high = constraint(70.0, 63.0, "min")
    other = constraint(29.0, 30.0, "max", "quiescent current")
    for order in ([low, high, other], [other, high, low]):
        worst = sizing.worst_by_name(order)
        assert worst[0] is low
        assert {entry.name for entry in worst} == {"phase margin", "quiescent current"}
        assert high not in worst
