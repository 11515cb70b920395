"""The mismatch split of the phases bench (benches/blocks/phases_split.py): header, netlist edits, summary."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.blocks.phases_split import header, keep_set, seeds_of, summary, without_mismatch  # noqa: E402

KIT = "* kit\n.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 mismatch_factor=1\n.include models.spice\n"


def test_header_turns_mismatch_on_with_the_seed():
    text = header(KIT, 7)
    assert "MC_MM_SWITCH=1 " in text and "MC_MM_SWITCH=0" not in text
    assert text.rstrip().endswith(".option seed=7")
    assert "MC_PR_SWITCH=0" in text   # the process switch stays off


@pytest.mark.parametrize("kit", [KIT.replace("MC_MM_SWITCH=0 ", ""), KIT + ".param MC_MM_SWITCH=0\n", ""])
def test_header_needs_exactly_one_switch(kit):
    with pytest.raises(ValueError):
        header(kit, 1)


def test_header_refuses_seed_zero():
    with pytest.raises(ValueError):
        header(KIT, 0)


def test_every_subckt_gets_the_factor_and_nothing_else_moves():
    net = "* cell\n.subckt a x y\nxm1 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n.SUBCKT b x\nr1 x 0 1k\n.ends\n"
    out = without_mismatch(net)
    assert ".subckt a x y mismatch_factor=0" in out and ".SUBCKT b x mismatch_factor=0" in out
    assert "xm1 x y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" in out
    assert out.count("mismatch_factor") == 2


@pytest.mark.parametrize("net", ["r1 a 0 1k\n", ".subckt a x mismatch_factor=1\n.ends\n"])
def test_netlist_without_subckt_or_with_the_factor_fails(net):
    with pytest.raises(ValueError):
        without_mismatch(net)


def test_keep_names():
    assert keep_set("none") == set()
    assert "phase_buf" in keep_set("all") and "ring_core" in keep_set("all")
    assert keep_set("ring_core,ring_bias") == {"ring_core", "ring_bias"}
    for bad in ("", "ring", "phase_buf,nokit"):
        with pytest.raises(ValueError):
            keep_set(bad)


def test_seeds():
    assert seeds_of("1-30") == list(range(1, 31))
    assert seeds_of("3,7") == [3, 7]
    for bad in ("0-3", "a", "3-", ""):
        with pytest.raises(ValueError):
            seeds_of(bad)


def test_summary_picks_the_worst_sample_in_either_order():
    a = np.zeros(8)
    b = np.zeros(8)
    b[5] = -9e-12      # the worst is a negative error
    a[2] = 4e-12
    for rows, at in (([a, b], 1), ([b, a], 0)):
        worst, i, rms, mean = summary(rows)
        assert worst == pytest.approx(9e-12) and i == at
        assert rms == pytest.approx(np.sqrt((81 + 16) / 16) * 1e-12)
        assert mean[5] == pytest.approx(-4.5e-12)


@pytest.mark.parametrize("bad", [[], [np.zeros(7)], [np.full(8, np.nan)]])
def test_summary_refuses_garbled_input(bad):
    with pytest.raises(ValueError):
        summary(bad)


def test_models_off_zero_only_the_named_coefficients():
    from benches.blocks.phases_split import models_off
    out = models_off(".subckt ring_core a b\nxm1 a b 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35\n.ends\n",
                     ("pfet_01v8_lvt", "nfet_01v8"))
    assert ".subckt ring_core a b sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt=0 sw_mm_vth0_sky130_fd_pr__nfet_01v8=0" in out
    assert "mismatch_factor" not in out
    for bad in ((".subckt a x\n.ends\n", ()), ("r1 a 0 1\n", ("nfet_01v8",))):
        with pytest.raises(ValueError):
            models_off(*bad)


def test_candidate_cells(tmp_path):
    from benches.blocks.phases_split import cells_of
    f = tmp_path / "pb.spice"
    f.write_text(".subckt phase_buf a\n.ends\n")
    assert cells_of([f"phase_buf={f}"]) == {"phase_buf": f.resolve()}
    assert cells_of([]) == {}
    for bad in ([f"ring_core={f}"], ["phase_buf=" + str(tmp_path / "none.spice")], [f"nokit={f}"],
                [f"phase_buf={f}", f"phase_buf={f}"], [str(f)]):
        with pytest.raises(ValueError):
            cells_of(bad)
