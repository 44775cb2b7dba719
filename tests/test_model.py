# ---------------------------------------------------------------------------
# test_model.py     behavioural model and its bench helpers
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from model import bench
from model.frontend import MID_CODE, FrontEnd

HEADER = """* typ
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
"""


# ---------------------------------------------------------------------------
# static transfer and search
# ---------------------------------------------------------------------------

def test_trim_zero_at_mid_code():
    front = FrontEnd.design()
    assert front.trim_v(MID_CODE) == pytest.approx(0.0)
    assert front.trim_v(MID_CODE + 1) == pytest.approx(0.4e-3)
    assert front.trim_v(0) == pytest.approx(-12.8e-3)


@pytest.mark.parametrize("offset_mv, code", [(0.0, 32), (0.3, 33), (-0.3, 31), (5.05, 45),
                                             (-5.0, 19), (12.0, 62), (-13.0, 0), (14.0, 63)])
def test_search_reaches_nearest_code(offset_mv, code):
    front = FrontEnd.design().with_draw(offset_v=offset_mv * 1e-3)
    found = int(front.search())
    assert found == code
    assert found == front.ideal_code()


def test_search_residual_centred():
    offsets = np.linspace(-12e-3, 12e-3, 2001)
    front = FrontEnd.design().with_draw(offset_v=offsets)
    rest = front.residual_v(front.search())
    assert np.max(np.abs(rest)) <= 0.2e-3 + 1e-12
    assert abs(np.mean(rest)) < 0.01e-3


def test_comparator_offset_moves_residual():
    # 4 mV at the comparator is 0.2 mV at the shunt input, one way only
    front = FrontEnd.design().with_draw(offset_v=np.linspace(-10e-3, 10e-3, 1001))
    shifted = front.with_draw(cmp_offset_v=4e-3)
    moved = shifted.residual_v(shifted.search()) - front.residual_v(front.search())
    assert np.mean(moved) == pytest.approx(0.2e-3, rel=0.1)


def test_gain_from_loop_gain():
    front = FrontEnd.design().with_draw(loop_gain_dc=1e3)
    assert front.gain == pytest.approx(20.0 / 1.001)


def test_static_out_with_flat_gain():
    # a flat op-amp gain A gives a gain error of (1 + ratio) / A
    table = np.linspace(0.2, 2.8, 27)
    front = FrontEnd.design().with_draw(swing_out_v=table.tolist(), swing_gain=[2.1e4] * 27)
    out = front.out_static_v(np.array([0.0, 0.1]))
    assert out[0] == pytest.approx(0.5, abs=1e-9)
    assert (out[1] - out[0]) / 0.1 == pytest.approx(20.0 * (1 - 21 / 2.1e4), rel=1e-5)


# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------

def test_step_response_slews_at_its_limits():
    front = FrontEnd.design().with_draw(crossover_hz=5e6, pole2_hz=50e6, slew_rise=5e6, slew_fall=10e6)
    t = np.arange(0.0, 6e-6, 1e-9)
    shunt = np.where((t > 0.5e-6) & (t < 3e-6), 0.075, 0.025)
    out = front.step_response(t, shunt)
    slope = np.gradient(out, t)
    assert np.max(slope) == pytest.approx(5e6, rel=0.02)
    assert np.min(slope) == pytest.approx(-10e6, rel=0.02)
    assert out[-1] == pytest.approx(1.0, abs=1e-3)


def test_step_response_follows_crossover():
    # a small step with a far second pole settles as one pole at the crossover
    front = FrontEnd.design().with_draw(crossover_hz=1e6, pole2_hz=1e10)
    t = np.arange(0.0, 3e-6, 1e-9)
    shunt = np.where(t > 0.1e-6, 0.0251, 0.025)
    out = front.step_response(t, shunt)
    half = np.interp(0.5, (out - out[0]) / (out[-1] - out[0]), t) - 0.1e-6
    assert half == pytest.approx(np.log(2) / (2 * np.pi * 1e6), rel=0.02)


# ---------------------------------------------------------------------------
# bench helpers
# ---------------------------------------------------------------------------

def test_mismatch_header():
    text = bench.header_text_from(HEADER, 7)
    assert "mos_tt_mismatch" in text.splitlines()[1]
    assert "mos_tt_mismatch" in text.splitlines()[2]
    assert "res_typ_mismatch" in text
    assert "cap_typ_mismatch" in text
    assert "hbt_typ_mismatch" in text
    assert "dio_tt\n" in text
    assert "seed=7 " in text


def test_mismatch_header_refused_without_libraries():
    with pytest.raises(bench.BenchError):
        bench.header_text_from(HEADER.replace("cornerRES", "resistors"), 3)
    with pytest.raises(bench.BenchError):
        bench.header_text_from(HEADER.replace("cornerHBT", "bipolars"), 3)
    with pytest.raises(bench.BenchError):
        bench.header_text_from(HEADER.replace("seed=1 ", ""), 3)


def test_deck_drops_own_core(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title line\n.include $ROOT/analog/core.sp\n"
                        ".include $ROOT/analog/frontend.sp\nR1 a 0 1k\n.end\n")
    text = bench.deck_text(template, "* header", "/cells.spice").splitlines()
    assert text[0] == "title line"
    assert text[1:3] == ["* header", ".include /cells.spice"]
    assert not any("core.sp" in line for line in text)
    assert text[3] == f".include {bench.ROOT}/analog/frontend.sp"


def test_figures_parsed_and_missing_refused(tmp_path, monkeypatch):
    deck = ("echo test\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
            "echo \"alpha = 1.5\"\necho \"beta = 2e-3\"\n.endc\n.end\n")
    figures = bench.run_deck(tmp_path / "good", "good", deck, ["alpha", "beta"])
    assert figures == {"alpha": 1.5, "beta": 2e-3}
    with pytest.raises(bench.BenchError):
        bench.run_deck(tmp_path / "short", "short", deck, ["alpha", "gamma"])
