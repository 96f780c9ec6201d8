import numpy as np
import pytest

import stability
import stability_post
from stability import BenchError

FREQUENCY = np.logspace(4, 9, 501)
S = 2j * np.pi * FREQUENCY


def lowpass(natural, zeta):
    omega = 2 * np.pi * natural
    return omega ** 2 / (S ** 2 + 2 * zeta * omega * S + omega ** 2)


def two_pole_margin(zeta):
    """Phase margin of wn^2 / (s (s + 2 zeta wn)) at its unity crossing, found on a dense grid."""
    omega = np.logspace(-2, 2, 400001)
    gain = 1 / (1j * omega * (1j * omega + 2 * zeta))
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[crossing]))


# known pairs

@pytest.mark.parametrize("zeta", [0.3, 0.7])
def test_damping_gives_the_two_pole_margin(zeta):
    print(f"checking zeta {zeta}")
    result = stability_post.loop_margin(FREQUENCY, -1.08 * lowpass(2e6, zeta))
    assert result["zeta"] == pytest.approx(zeta, rel=0.01)
    assert result["natural"] == pytest.approx(2e6, rel=0.01)
    assert result["margin"] == pytest.approx(two_pole_margin(zeta), abs=1)


def test_factor_two_in_damping_shows():
    low = stability_post.loop_margin(FREQUENCY, lowpass(1e6, 0.3))["margin"]
    high = stability_post.loop_margin(FREQUENCY, lowpass(1e6, 0.6))["margin"]
    assert high - low > 15


def test_overdamped_real_pair_is_taken_whole():
    response = 1 / ((1 + S / (2 * np.pi * 1e6)) * (1 + S / (2 * np.pi * 4e6)))
    result = stability_post.loop_margin(FREQUENCY, response)
    assert result["zeta"] == pytest.approx(1.25, rel=0.01)
    assert result["natural"] == pytest.approx(2e6, rel=0.01)


def test_doublet_is_passed_over():
    doublet = (1 + S / (2 * np.pi * 1.05e5)) / (1 + S / (2 * np.pi * 1e5))
    result = stability_post.loop_margin(FREQUENCY, lowpass(1e6, 0.5) * doublet)
    assert result["zeta"] == pytest.approx(0.5, rel=0.02)


def test_impedance_with_a_zero_keeps_its_pair():
    omega = 2 * np.pi * 1.3e6
    impedance = (1 + S / (2 * omega)) * lowpass(1.3e6, 0.8)
    assert stability_post.loop_margin(FREQUENCY, impedance)["zeta"] == pytest.approx(0.8, rel=0.01)


def test_unstable_pair_gives_a_negative_margin():
    result = stability_post.loop_margin(FREQUENCY, lowpass(1e6, -0.05))
    assert result["margin"] < 0


# a cascade of the reference and NMOS loops

@pytest.mark.parametrize("zeta_ref, zeta_n, natural_n", [(0.3, 0.7, 3e5), (0.7, 0.3, 3e5), (0.7, 0.3, 6e6)],
                         ids=["reference worse", "nmos worse", "nmos above"])
def test_cascade_is_split_into_its_loops(zeta_ref, zeta_n, natural_n):
    print(f"checking reference zeta {zeta_ref}, NMOS zeta {zeta_n} at {natural_n:g} Hz")
    reference = lowpass(1.5e6, zeta_ref)
    impedance = (1 + S / (2 * np.pi * 3e6)) * reference
    table = {"frequency": FREQUENCY, "outp_col_1": lowpass(4e6, 1.0), "outp_col_17": lowpass(4e6, 1.2),
             "rblr_rblr_1": impedance, "rblr_rblr_4": impedance,
             "outn_rblr_1": -reference * lowpass(natural_n, zeta_n), "outn_rblr_4": reference * lowpass(3e5, 0.9)}
    found = stability_post.mirror_margins(table)
    assert found["ref_1"]["zeta"] == pytest.approx(zeta_ref, rel=0.01)
    assert found["n_1"]["zeta"] == pytest.approx(zeta_n, rel=0.01)
    assert found["n_1"]["natural"] == pytest.approx(natural_n, rel=0.01)
    assert found["n_4"]["zeta"] == pytest.approx(0.9, rel=0.01)


@pytest.mark.parametrize("first, second", [(50.0, 60.0), (60.0, 50.0)])
def test_least_is_the_smaller_in_either_order(first, second):
    name, margin = stability_post.least({"a": first, "b": second})
    assert margin == 50.0
    assert name == ("a" if first < second else "b")


# responses that must fail

def test_first_order_response_fails():
    with pytest.raises(ValueError, match="first order"):
        stability_post.loop_margin(FREQUENCY, 1 / (1 + S / (2 * np.pi * 1e6)))


def test_pair_far_apart_fails():
    response = 1 / ((1 + S / (2 * np.pi * 1e5)) * (1 + S / (2 * np.pi * 3e7)))
    with pytest.raises(ValueError, match="no second-order loop|first order"):
        stability_post.loop_margin(FREQUENCY, response)


def test_noisy_response_fails():
    noise = 1 + 0.05 * np.random.default_rng(7).standard_normal(len(FREQUENCY))
    with pytest.raises(ValueError, match="no fit up to order"):
        stability_post.loop_margin(FREQUENCY, lowpass(1e6, 0.5) * noise)


def test_garbage_fails():
    garbage = np.random.default_rng(3).standard_normal(len(FREQUENCY)) * np.exp(1j * np.arange(len(FREQUENCY)))
    with pytest.raises(ValueError):
        stability_post.loop_margin(FREQUENCY, garbage)


@pytest.mark.parametrize("frequency, response, message", [
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, 1.0) * lowpass(1e6, 0.5), "not finite"),
    (FREQUENCY[:10], lowpass(1e6, 0.5)[:10], "fewer than"),
    (FREQUENCY[::-1], lowpass(1e6, 0.5), "positive and rising"),
    (FREQUENCY, np.zeros(len(FREQUENCY), complex), "exactly 0"),
], ids=["nan", "too few points", "falling frequency", "zero"])
def test_bad_input_fails(frequency, response, message):
    with pytest.raises(ValueError, match=message):
        stability_post.loop_margin(frequency, response)


def test_missing_response_fails():
    table = {"frequency": FREQUENCY, "outp_col_1": lowpass(4e6, 1.0)}
    with pytest.raises(ValueError, match="lacks outp_col_17"):
        stability_post.mirror_margins(table)


# the response deck

CORE = """.subckt mirror_core RBL RBLR OUTP OUTN VBP VBN TG3 TG2 TG1 TG0 VDDA VSS
xmf_col d_col RBL VDDA VDDA sg13_lv_pmos w=2u l=1u
.ends mirror_core
"""


def test_deck_drives_the_core_through_its_ports(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = stability.mirror_deck(CORE).split("\n")
    assert "xcore_col_1 rbl_col_1 rblr_col_1 outp_col_1 outn_col_1 vbp_col_1 vbn_col_1 vbp_col_1 vdda vdda vdda " \
           "vdda 0 mirror_core" in deck
    assert "itest_rblr_4 0 rblr_rblr_4 dc 0 ac 1" in deck
    assert "let outn_rblr_1 = i(voutn_rblr_1)" in deck
    assert "let rblr_rblr_1 = v(rblr_rblr_1)" in deck
    assert not any(line.lower().startswith(".subckt") for line in deck)


def test_core_with_other_ports_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(BenchError, match="has the ports"):
        stability.mirror_deck(CORE.replace("TG3 TG2 TG1 TG0", "TRIM3 TRIM2 TRIM1 TRIM0"))
