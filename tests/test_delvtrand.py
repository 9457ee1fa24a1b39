"""Threshold mismatch draws"""

import re
from pathlib import Path

import numpy as np
import pytest

from almeye import mismatch

ROOT = Path(__file__).resolve().parent.parent
UPPER = ["rx_slice.sp", "rx_path.sp", "pod_driver.sp", "tx_path.sp", "dq_slice.sp"]
CELLS = ["rx_odt", "ctle", "strongarm", "offset_dac", "pi", "clkbuf_trim", "rx_retime", "rx_demux2",
         "tx_clkdiv", "tx_retime2", "tx_mux4", "pod_predriver", "pod_leg"]
DRAWN = re.compile(r"nfin=(\S+).*delvtrand=(\S+)$")

# threshold mismatch of the specification, in volts for one fin
ONE_FIN_SIGMA = 0.012


def built(cell):
    path = ROOT / "build/netlist" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlists")
    return path


def dq_ports():
    cells = mismatch.library((ROOT / "spice/dq_slice.sp").read_text())
    return " ".join(f"p{k}" for k in range(len(cells["dq_slice"][0].split()) - 2))


def byte_deck(copies):
    """Eight lanes' worth of dq_slice instances, enough transistors to judge a spread."""
    lines = ["* mismatch spread"]
    lines += [f'.include "{built(cell)}"' for cell in CELLS]
    lines += [f'.include "{ROOT / "spice" / name}"' for name in UPPER]
    ports = dq_ports()
    for index in range(copies):
        lines.append(f"xdq{index} {ports} dq_slice")
    return "\n".join(lines + [".end"]) + "\n"


def draws(text):
    found = [DRAWN.search(line) for line in text.splitlines()]
    return np.array([(float(match.group(1)), float(match.group(2))) for match in found if match])


def test_spread_of_a_large_netlist():
    text, count = mismatch.apply(byte_deck(8), seed=1)
    values = draws(text)
    assert count == len(values) > 10000
    normal = values[:, 1] / (ONE_FIN_SIGMA / np.sqrt(values[:, 0]))
    print(f"{count} transistors, normalised mean {normal.mean():+.4f}, sigma {normal.std():.4f}")
    assert abs(normal.mean()) < 4 / np.sqrt(count)
    assert abs(normal.std() - 1) < 0.03


def test_spread_falls_as_square_root_of_fins():
    text, _ = mismatch.apply(byte_deck(8), seed=2)
    values = draws(text)
    fins, counts = np.unique(values[:, 0], return_counts=True)
    judged = 0
    for nfin, count in zip(fins, counts):
        if count < 400:
            continue
        spread = values[values[:, 0] == nfin, 1].std()
        expected = ONE_FIN_SIGMA / np.sqrt(nfin)
        print(f"nfin {nfin:g}: {count} transistors, sigma {spread * 1e3:.3f} mV against {expected * 1e3:.3f} mV")
        assert abs(spread / expected - 1) < 5 / np.sqrt(2 * count)
        judged += 1
    assert judged >= 3


def test_same_seed_same_draw_other_seed_other_draw():
    deck = byte_deck(1)
    first, _ = mismatch.apply(deck, seed=3)
    again, _ = mismatch.apply(deck, seed=3)
    other, _ = mismatch.apply(deck, seed=4)
    assert first == again
    a, b = draws(first)[:, 1], draws(other)[:, 1]
    assert a.shape == b.shape
    assert np.corrcoef(a, b)[0, 1] < 0.1


def test_every_instance_gets_its_own_draw():
    text, count = mismatch.apply(byte_deck(2), seed=1)
    names = re.findall(r"^\.subckt (\S+)", text, re.M)
    copies = [name for name in names if "__mm_" in name]
    assert len(copies) == len(set(copies))
    assert any(name.startswith("strongarm__mm_xdq0_xrx_xs3_xsa") for name in copies)
    assert any(name.startswith("strongarm__mm_xdq1_xrx_xs3_xsa") for name in copies)
    assert count == 2 * count_transistors()


def count_transistors():
    _, count = mismatch.apply(byte_deck(1), seed=1)
    return count


def test_aliases_give_one_device_the_same_draw_in_any_deck():
    lane = "\n".join([f'.include "{built(cell)}"' for cell in CELLS]
                     + [f'.include "{ROOT / "spice" / name}"' for name in UPPER]
                     + [f"xdq {dq_ports()} dq_slice", ".end"])
    block = f'.include "{built("strongarm")}"\nxsa2 inp inn clk xp xn q qb vdd 0 strongarm\n.end\n'
    lane_text, _ = mismatch.apply(lane, seed=5, aliases=mismatch.LANE_ALIASES)
    block_text, _ = mismatch.apply(block, seed=5, aliases={"xsa2": "rx.s2.sa"})

    def slicer(text):
        body = re.search(r"^\.subckt strongarm__mm_rx_s2_sa .*?^\.ends", text, re.M | re.S).group(0)
        return re.findall(r"^(N\d+) .*delvtrand=(\S+)$", body, re.M)
    assert slicer(lane_text) == slicer(block_text)
    assert len(slicer(block_text)) == 29


def test_draw_needs_nfin():
    deck = ".subckt bad a b\nN1 a b 0 0 nmos_lvt l=20n\n.ends\nxbad 1 2 bad\n.end\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(deck, seed=1)


def test_missing_include_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply('.include "/nonexistent/nokit.spice"\nx1 a b c\n.end\n', seed=1)
