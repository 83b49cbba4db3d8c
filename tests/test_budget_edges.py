"""Tests of the budget's effective loop gain and its edge-noise arithmetic (model/measure.py).

Independent checks on made curves and spectra, no ngspice: the effective gain of a straight charge
curve is its slope whatever the dither; a curve whose slope is 13 % high only near zero gives the
loop ~the far slope under a +-1 ns dither (the DC slope near zero is not what the loop sees); the
v_n / slew arithmetic against hand integrals; the stage builder on the kit flip-flop and the blocks.
Cases that must fail: a dither wider than the curve; a curve whose mean charge has no zero; a stage
whose input reaches none of its devices; div2's noise without its ISF transient.
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

X = np.linspace(-1.2e-9, 1.2e-9, 25)           # the cp_linearity deck's offsets
ICP = 25e-6


def uniform_dither(n=4096, half=1.0e-9, seed=1):
    """A made modulator phase about its mean, as measure.mash_phase gives it."""
    d = np.random.default_rng(seed).uniform(-half, half, n)
    return d - d.mean()


def test_straight_curve_gives_its_slope_and_zero():
    q = ICP * X - 1.2e-15                        # -1.2 fC at zero offset, as the lead measured
    icp, x0 = measure.effective_pump(X, q, uniform_dither())
    assert icp == pytest.approx(ICP, rel=1e-6)
    assert x0 == pytest.approx(1.2e-15 / ICP, rel=1e-4)


def test_a_slope_high_near_zero_is_averaged_out_by_the_dither():
    # slope 1.13 Icp inside +-100 ps, Icp outside: continuous, through zero (a 5 ps grid)
    x = np.linspace(-1.2e-9, 1.2e-9, 481)
    g = np.where(np.abs(x) < 100e-12, 1.13, 1.0)
    q = np.concatenate([[0.0], np.cumsum(0.5 * (g[1:] + g[:-1]) * np.diff(x))]) * ICP
    q -= np.interp(0.0, x, q)
    no_dither, _ = measure.effective_pump(x, q, np.zeros(64))
    dithered, _ = measure.effective_pump(x, q, uniform_dither())
    assert no_dither == pytest.approx(1.13 * ICP, rel=0.02)
    assert dithered == pytest.approx(ICP * (1 + 0.13 * 0.2 / 2.0), rel=0.03)   # the kink's share of +-1 ns


def test_dither_wider_than_the_curve_fails():
    with pytest.raises(measure.MeasureError):
        measure.effective_pump(X, ICP * X, uniform_dither(half=1.3e-9))


def test_mean_charge_without_zero_fails():
    with pytest.raises(measure.MeasureError):
        measure.effective_pump(X, ICP * X + 50e-15, uniform_dither(half=0.5e-9))


def test_edge_sequence_noise_against_hand_integrals():
    f_st = np.logspace(3, 11, 801)
    s0, fp = 1e-14, 300e6                         # white noise through one pole (V^2/Hz, Hz)
    s_out = s0 / (1 + (f_st / fp) ** 2)
    s_in = np.full_like(f_st, 1e-16)
    sr_out, sr_in, fs = 20e9, 10e9, 75e6
    f = np.array([1e4, 1e6])
    s_t, var_hf, var_in = measure.edge_sequence_noise(f_st, s_out, s_in, sr_out, sr_in, fs, f)
    hand_hf = s0 * fp * (math.atan(1e11 / fp) - math.atan(fs / 2 / fp)) / sr_out ** 2
    assert var_hf == pytest.approx(hand_hf, rel=0.01)
    assert var_in == pytest.approx(1e-16 * (fs / 2 - 1e4) / sr_in ** 2, rel=0.01)
    assert s_t == pytest.approx(0.5 * 1e-16 / sr_in ** 2 + hand_hf / fs, rel=0.01)
    # half the slew: four times the variance
    _, var_hf2, _ = measure.edge_sequence_noise(f_st, s_out, s_in, sr_out / 2, sr_in, fs, f)
    assert var_hf2 == pytest.approx(4 * var_hf, rel=1e-9)


class MemoCorner:
    """A corner whose ngspice runs must not happen: what a test gives it sits in its memo."""
    def __init__(self):
        self.memo = {}

    def __getattr__(self, name):                 # building or running a deck
        raise AssertionError(f"ran a deck (Corner.{name}) that the memo holds")


def test_the_lock_search_starts_where_the_window_curve_meets_the_channel():
    # an S-shaped made tuning curve at the LO (Hz against V), its window ends' readings in the memo
    f_of = lambda v: 1.905e9 + 45e6 * (v - 0.575) - 40e6 * (v - 0.575) ** 3
    k_of = lambda v: 2 * (45e6 - 120e6 * (v - 0.575) ** 2)
    c = MemoCorner()
    for v in measure.WINDOW:
        c.memo[("vco_step", 7, round(v, 6))] = {"k_vco": k_of(v), "f_lo": f_of(v), "c_vt": 70e-15}
    v = measure.tuning_guess(c, 7, f_of(measure.VMID), 1.915e9)
    assert abs(f_of(v) / 1.915e9 - 1) < 5e-6          # inside the search's 100 ppm by far
    assert measure.tuning_guess(c, 7, f_of(measure.VMID), 2.2e9) == measure.VMID    # out of reach


def test_pump_noise_is_read_again_inside_its_band_and_run_again_outside():
    d = np.array([[1e3, 1e-11], [1e5, 3e-12], [1e7, 2e-12], [2.5e7, 2e-12]])
    c = MemoCorner()
    c.memo[("pump_noise", 6, 0.5)] = (1e3, 3.16e7, d)
    s = measure.pump_noise(c, 6, 0.5, np.array([1e7, 3e7]))
    assert s == pytest.approx([4e-24, 4e-24])
    with pytest.raises(AssertionError, match="ran a deck"):
        measure.pump_noise(c, 6, 0.5, np.array([1e2, 1e6]))


class FakeCorner:
    """Enough of measure.Corner for the stage builder: the blocks' own netlists as the corner's."""
    def __init__(self, tmp):
        self.netlist = tmp / "cells.spice"
        self.netlist.write_text("\n".join((ROOT / "blocks" / f"{b}.sp").read_text()
                                          for b in ("bias", "pfd", "cp", "div2", "mmd_cml", "mmd_cmos")))
        self.dir = tmp
        self.vdd = 1.2


needs_kit = pytest.mark.skipif(not measure.os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")


@needs_kit
def test_kit_flop_parses_into_its_34_devices():
    text = (Path(measure.pdk_dir()) / measure.KIT_LIB).read_text()
    devs = measure.subckt_devices(text, measure.FLOP)
    assert len(devs) == 34
    assert devs["xn2"][0] == ["clkneg", "clk", "vss", "vss"]


@needs_kit
def test_every_edge_stage_builds_with_its_loads(tmp_path):
    c = FakeCorner(tmp_path)
    for path, (stages, nodes) in measure.edge_paths(c).items():
        assert len(nodes) == len(stages) + 1, path
        for k, st in enumerate(stages):
            # the gated PFD's other gate inputs are read from the slew deck in the bench: a level here
            st = dict(st, fixed={n: (1.2 if isinstance(v, tuple) and v[0] == "tran" else v)
                                 for n, v in st.get("fixed", {}).items()})
            lines = measure.stage_lines(c, k, st, 0.6)
            assert any(ln.startswith(f"Vs{k}_in ") for ln in lines)
            assert any(f"s{k}_ld" in ln for ln in lines), (path, st["out"])      # the output is loaded
    st = measure.div2_stage(0.5, 1.2, measure.div2_master(c.netlist.read_text()))
    lines = measure.stage_lines(c, 0, st, 0.0)
    assert sum("s0_ld" in ln for ln in lines) == 2 + 8        # slave data gates, mmd_cml clock pairs
    assert any(ln.startswith("Bs0_qn") for ln in lines)


@needs_kit
def test_a_stage_whose_input_reaches_no_device_fails(tmp_path):
    c = FakeCorner(tmp_path)
    stages, _ = measure.edge_paths(c)["up"]
    bad = dict(stages[0], inp="d")                 # the flop's D does not drive the clock inverter
    with pytest.raises(measure.MeasureError):
        measure.stage_lines(c, 0, bad, 0.6)


def test_div2_noise_without_its_isf_transient_fails(tmp_path):
    c = FakeCorner(tmp_path)
    with pytest.raises(measure.MeasureError):
        measure.div2_noise(c, 7, 0.5678, 1.905e9, np.array([1e4, 1e6]))


def tt_corner(tmp):
    """A tt corner from the kit's model libraries and the blocks' own netlists (no signoff)."""
    models = Path(measure.pdk_dir()) / "libs.tech/ngspice/models"
    header = tmp / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n")
    fake = FakeCorner(tmp)
    return measure.Corner(name="tt", header=header, netlist=fake.netlist, dir=tmp / "run", vdd=1.2, temp=27.0)


@needs_kit
def test_div2_stage_noise_runs_and_a_starved_bias_fails(tmp_path):
    c = tt_corner(tmp_path)
    st = measure.div2_stage(0.55, c.vdd, measure.div2_master(c.netlist.read_text()))
    sweep = lambda s: (-0.15, 0.15)
    nets = "\n".join([f"Vhi hi 0 {c.vdd}", measure.bias_lines(c, "b", ib_cml0="ibd")])
    ((f, s_out, s_in),), (vin,) = measure.stage_noise(c, "div2_ok", [st], nets, sweep)
    assert abs(vin) < 0.02                        # a symmetric latch balances at zero input
    assert np.all(s_out > 0) and np.all(s_in > 0)
    # the bias block's enable net left out: the bias is off and the stage is starved
    with pytest.raises(measure.MeasureError, match="bias block is not running"):
        measure.stage_noise(c, "div2_nobias", [st], measure.bias_lines(c, "b", ib_cml0="ibd"), sweep)


GATED_PFD = """.subckt pfd ref fb rst up upb dn dnb win vdd vss
x1 qu qub ref vdd rb vdd vss sg13g2_dfrbp_1
x2 qd qdb fb vdd rb vdd vss sg13g2_dfrbp_1
xa1 upb qu g1 vss sg13_lv_nmos w=1.5u l=0.13u
xa2 g1 rbd vss vss sg13_lv_nmos w=1.5u l=0.13u
xa3 upb qu vdd vdd sg13_lv_pmos w=3u l=0.13u
xa4 upb rbd vdd vdd sg13_lv_pmos w=3u l=0.13u
xo1 h1 qdb vdd vdd sg13_lv_pmos w=5u l=0.13u
xo2 dn rbn h1 vdd sg13_lv_pmos w=5u l=0.13u
xo3 dn qdb vss vss sg13_lv_nmos w=0.6u l=0.13u
xo4 dn rbn vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends pfd
"""


def gated_corner(tmp, pfd_text):
    c = FakeCorner(tmp)
    text = c.netlist.read_text()
    start, end = text.index(".subckt pfd "), text.index(".ends pfd") + len(".ends pfd")
    c.netlist.write_text(text[:start] + pfd_text + text[end:])
    return c


@needs_kit
def test_pfd_paths_follow_a_gate_between_flop_and_pump(tmp_path):
    c = gated_corner(tmp_path, GATED_PFD)
    up, up_nodes = measure.edge_paths(c)["up"]
    dn, dn_nodes = measure.edge_paths(c)["dn"]
    assert up_nodes[-2:] == ["xpfd.qu", "upb"] and up[-1]["devices"] == ["xa1", "xa2", "xa3", "xa4"]
    assert up[-1]["inp"] == "qu" and up[-1]["fixed"] == {"rbd": ("tran", "xpfd.rbd")}
    assert up[-2]["out"] == "q" and dn[-2]["out"] == "q_n" and dn[-1]["inp"] == "qdb"
    assert dn_nodes[0] == "fdiv" and up_nodes[0] == "ref"
    with pytest.raises(measure.MeasureError, match="not read from the slew deck"):
        measure.stage_lines(c, 0, up[-1], 0.6)               # the gate's other input must be read first


@needs_kit
@pytest.mark.parametrize("bad", [GATED_PFD.replace("xa3 upb qu", "xa3 upb qd"),          # upb from both flops
                                 GATED_PFD.replace("x1 qu qub ref", "x1 qu qub fb")])    # up flop on fb
def test_pfd_paths_refuse_a_pfd_they_cannot_read(tmp_path, bad):
    c = gated_corner(tmp_path, bad)
    with pytest.raises(measure.MeasureError):
        measure.edge_paths(c)
