import math
from pathlib import Path

import numpy as np
import pytest

from silo import noise
from silo.measure import MeasureError

CASES = Path(__file__).parent / "cases"
GRID = np.geomspace(1e-7, 1e8, 301)


def test_allan_of_white_frequency_noise():
    for tau in (30e-6, 1e-2, 1.0):
        variance = noise.allan_variance(GRID, np.full(GRID.size, 2e-10), tau)
        assert variance == pytest.approx(2e-10 / (2 * tau), rel=0.02)


def test_allan_of_flicker_frequency_noise():
    variance = noise.allan_variance(GRID, 3e-11 / GRID, 0.1)
    assert variance == pytest.approx(2 * math.log(2) * 3e-11, rel=0.02)


def test_allan_of_random_walk_frequency_noise():
    variance = noise.allan_variance(GRID, 1e-12 / GRID ** 2, 1.0)
    assert variance == pytest.approx(2 * math.pi ** 2 / 3 * 1e-12, rel=0.03)


def test_allan_carries_the_last_value_past_the_table():
    short = np.geomspace(1e-6, 1e3, 91)
    variance = noise.allan_variance(short, np.full(short.size, 2e-10), 1e-2)
    assert variance == pytest.approx(1e-8, rel=0.02)


def test_allan_rejects_a_bad_spectrum():
    with pytest.raises(MeasureError):
        noise.allan_variance(GRID, np.zeros(GRID.size), 1.0)
    with pytest.raises(MeasureError):
        noise.allan_variance(GRID[::-1], np.ones(GRID.size), 1.0)


def test_period_jitter_of_white_frequency_noise():
    seconds, relative = noise.period_jitter(GRID, np.full(GRID.size, 1e-9), 32768.0)
    assert relative == pytest.approx(math.sqrt(1e-9 * 32768.0 / 2), rel=0.02)
    assert seconds * 1e9 == pytest.approx(123.5, rel=0.02)


def test_loop_shaping():
    vco, inputs = noise.loop_shaping(np.array([2.0, -0.5j]))
    assert abs(vco[0]) ** 2 == pytest.approx(1 / 9)
    assert abs(inputs[0]) ** 2 == pytest.approx(4 / 9)
    assert abs(vco[1]) ** 2 == pytest.approx(0.8)
    assert abs(inputs[1]) ** 2 == pytest.approx(0.2)


def test_raw_file_and_device_spectra():
    vectors = noise.read_raw(CASES / "noise_spectra_typed.txt")
    assert vectors["frequency"] == pytest.approx([1.0, 10.0, 100.0])
    devices = noise.device_spectra(vectors)
    assert sorted(devices) == ["xbias.xm1", "xbias.xr1"]
    assert devices["xbias.xm1"] == pytest.approx([3e-9, 6e-9, 1.2e-9])
    groups = noise.group_spectra(devices, (("mos", noise.re.compile(r"\.xm")), ("res", noise.re.compile(r"\.xr"))))
    assert groups["res"] == pytest.approx([4e-9, 8e-9, 0.5e-9])


def test_short_raw_file_fails():
    with pytest.raises(MeasureError, match="values"):
        noise.read_raw(CASES / "noise_short_typed.txt")


def test_spectra_that_do_not_add_up_fail():
    vectors = noise.read_raw(CASES / "noise_spectra_typed.txt")
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(MeasureError, match="add up"):
        noise.device_spectra(vectors)


def test_device_in_no_group_fails():
    devices = noise.device_spectra(noise.read_raw(CASES / "noise_spectra_typed.txt"))
    with pytest.raises(MeasureError, match="0 groups"):
        noise.group_spectra(devices, (("mos", noise.re.compile(r"\.xm")),))


def test_vco_bias_copy_drops_the_ring():
    copy = noise.vco_bias_copy(CASES / "noise_vco.spice")
    names = [line.split()[0] for line in copy.splitlines()[1:-1]]
    assert names == ["XMB1", "XMA", "XMNP", "XMPD", "XCD2", "XMCPB", "XMCD", "XMSENSE1", "XMSENSE2"]
    assert copy.splitlines()[-3].startswith("XMSENSE1 SENSE PB VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2")
    assert copy.splitlines()[-2].startswith("XMSENSE2 SENSE CTL VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=2")
    assert copy.splitlines()[0].endswith("IBIAS SENSE")


def test_vco_bias_copy_takes_every_starving_device():
    lines = noise.subckt_lines(CASES / "noise_vco.spice", "silo_vco")
    nodes = {line.split()[0].upper(): noise.element_nodes(line) for line in lines}
    assert noise.starving_devices(lines, nodes) == ["XMPS1", "XMPC1"]


def test_vco_with_one_starving_device_copies_one(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "noise_vco.spice").read_text().replace("XMPC1 PS1 CTL", "XMPC1 PS3 CTL"))
    copy = noise.vco_bias_copy(netlist)
    assert [line.split()[0] for line in copy.splitlines() if line.startswith("XMSENSE")] == ["XMSENSE1"]


def test_vco_without_a_starving_device_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "noise_vco.spice").read_text().replace("XMPS1", "XMPX1"))
    with pytest.raises(MeasureError, match="XMPS1"):
        noise.vco_bias_copy(netlist)


def test_filter_resistor_copy():
    assert noise.filter_resistor(CASES / "noise_vco.spice") == \
        "XRPROBE rpa rpb 0 sky130_fd_pr__res_xhigh_po_0p35 L=2712 mult=1 m=1"


def test_missing_filter_resistor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "noise_vco.spice").read_text().replace("XRFN1 INN TAP VSS sky130_fd_pr__res_xhigh_po_0p35",
                                                                       "XRFN1 INN TAP VSS sky130_fd_pr__res_high_po_0p35"))
    with pytest.raises(MeasureError, match="found 1"):
        noise.filter_resistor(netlist)


def test_bridge_groups_follow_the_models():
    groups, filters = noise.bridge_groups(CASES / "noise_vco.spice")
    patterns = dict(groups)
    assert filters == ["xrfp1", "xrfn1"]
    assert patterns["bridge_res"].search("xbridge.xrd1.x0.rbody")
    assert patterns["filter_res"].search("xbridge.xrfn1.x0.rhead")
    assert patterns["filter_res"].search("rnfp")
    assert not patterns["bridge_res"].search("xbridge.xrd10")
    assert not patterns["switches"].search("xbridge.xrd1")


def test_bridge_without_filter_resistors_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "noise_vco.spice").read_text().replace("res_xhigh_po", "res_high_po"))
    with pytest.raises(MeasureError, match="no bridge or no filter"):
        noise.bridge_groups(netlist)
