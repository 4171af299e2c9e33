# H(z) of the SC biquad against the analog prototype

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import design
import hz


def sallen_key(freqs, c1, c2, c3, r1, r2, rf, gain):
    """Analog band-pass Sallen-Key by nodal analysis at X and Y"""
    out = []
    for f in np.atleast_1d(freqs):
        s = 2j * math.pi * f
        a = np.array([[1 / r1 + 1 / rf + s * (c1 + c2), -s * c2 - gain / rf],
                      [-s * c2, s * (c2 + c3) + 1 / r2]])
        vx, vy = np.linalg.solve(a, np.array([1 / r1, 0]))
        out.append(gain * vy)
    return np.array(out)


def test_toggle_branches_become_resistors_at_high_clock():
    print("SC network against its RC equivalent, error falling as 1/fs")
    rc = dict(c1=1.15e-12, c2=2e-12, c3=0.3e-12, r1=256e3, r2=286e3, rf=30.3e3, gain=1.3)
    f = np.geomspace(100e3, 10e6, 41)
    analog = sallen_key(f, **rc)
    errors = []
    for fs in (10e9, 100e9):
        d = hz.Design(c1=rc["c1"], c2=rc["c2"], c3=rc["c3"], gain=rc["gain"],
                      cr1=1 / (fs * rc["r1"]), cr2=1 / (fs * rc["r2"]), crf=1 / (fs * rc["rf"]))
        errors.append(np.max(np.abs(hz.response(d, f, fs) / analog - 1)))
    assert errors[1] < 1e-3
    assert errors[0] / errors[1] == pytest.approx(10, rel=0.1)


def test_ideal_design_is_the_analog_bandpass():
    print("ideal G, no parasitics: 1 MHz, Q of 2, 0 dB")
    d = design.ideal()
    f = np.geomspace(100e3, 10e6, 81)
    sc = np.abs(hz.response(d, f))
    analog = np.abs(hz.analog_bandpass(f))
    assert np.max(np.abs(20 * np.log10(sc / analog))) < 0.3
    fig = hz.figures(d)
    assert fig.f0 == pytest.approx(1e6, rel=1e-3)
    assert fig.bw == pytest.approx(500e3, rel=1e-3)
    assert fig.peak_db == pytest.approx(0.0, abs=0.01)


def test_compensation_restores_the_response():
    print("parasitics absorbed by the drawn capacitors")
    fig = hz.figures(design.design())
    assert fig.f0 == pytest.approx(1e6, rel=1e-3)
    assert fig.bw == pytest.approx(500e3, rel=1e-3)
    assert fig.peak_db == pytest.approx(0.0, abs=0.01)


def test_parasitics_left_out_move_the_centre():
    print("uncompensated CR2 plate moves f0 by more than 1 %")
    d = design.design()
    moved = hz.figures(replace(d, plate_r2=d.plate_r2 + 1e-15))
    assert moved.f0 / 1e6 - 1 > 0.01


def test_gain_sensitivity_of_the_bandwidth():
    print("bandwidth falls as G rises, and the filter rings out near +12 %")
    d = design.design()
    low = hz.figures(d.with_gain(d.gain * 0.99)).bw
    high = hz.figures(d.with_gain(d.gain * 1.01)).bw
    assert low > 500e3 > high
    assert (low - high) / 2 / 500e3 == pytest.approx(0.085, abs=0.02)
    assert np.max(np.abs(hz.poles(d.with_gain(d.gain * 1.13)))) > 1.0
    assert np.max(np.abs(hz.poles(d.with_gain(d.gain * 1.08)))) < 1.0


def test_impulse_matches_frequency_response():
    print("impulse response and H(z) agree")
    d = design.design()
    h = hz.impulse(d, 2000)
    f = np.array([250e3, 1e6, 4e6])
    direct = np.array([np.sum(h * np.exp(-2j * math.pi * x * np.arange(len(h)) / hz.FS)) for x in f])
    assert np.allclose(direct, hz.response(d, f), rtol=1e-6, atol=1e-9)


def test_swapped_input_phase_changes_the_response():
    print("CR1 sampling in phase 2 is told apart")
    d = design.design()
    normal = hz.response(d, [1e6])[0]
    swapped = hz.response(replace(d, swapped=("S3", "S4")), [1e6])[0]
    assert abs(abs(swapped) / abs(normal) - 1) > 0.05
