import math

import pytest

from model.noise_table import NoiseTableError, block, group, main, read

LINES = """inoise_total = 5.0e-08
inoise_total.m.xdut.xcore.xpa.xmp.msky130_fd_pr__nfet_01v8 = 3.0e-08
inoise_total.m.xdut.xcore.xpa.xmp.msky130_fd_pr__nfet_01v8.id = 2.9e-08
inoise_total_r.xdut.xcore.xtia.xrap.rbody = 3.0e-08
inoise_total_r.xdut.xcore.xtia.xrap.rhead = 4.0e-08
inoise_total_r.xdut.xcore.xtia.xrap.rbody_thermal = 3.0e-08
inoise_total.m.xdut.xcore.xline.xapc3.xsp.msky130_fd_pr__nfet_01v8 = 1.0e-08
onoise_total = 1.0e-03
""".splitlines()


def test_resistor_head_and_body_add_in_power():
    total, devices = read(LINES)
    assert total == pytest.approx(5e-8)
    assert devices["xdut.xcore.xtia.xrap"] == pytest.approx(5e-8)
    assert devices["xdut.xcore.xpa.xmp"] == pytest.approx(3e-8)
    assert len(devices) == 3


def test_blocks():
    assert block("xdut.xcore.xtia.xm1p") == "tia signal half"
    assert block("xdut.xcore.xtia.xm1n") == "tia dummy half"
    assert block("xdut.xcore.xtia.xrfvr") == "tia filters"
    assert block("xdut.xcore.xtia.xme1") == "tia bias and cm loop"
    assert block("xdut.xcore.xline.xbank2na.xu1") == "apc2"
    assert block("xdut.xcore.xline.xtrim1b.xb0u0") == "apc1"
    assert block("xdut.xcore.xline.xdiode") == "line bias and dummy"
    assert block("xdut.xcore.xline.xdmp") == "line bias and dummy"
    assert block("xdut.xcore.xsum.xmfp") == "sum and sf"
    assert block("xcmpp") == "testbench"


def test_group_adds_power_in_either_order():
    devices = {"xdut.xcore.xpa.xmp": 3e-8, "xdut.xcore.xpa.xmn": 4e-8, "xdut.xcore.xsum.xmfp": 1e-8}
    assert group(devices)["pa"] == pytest.approx(5e-8)
    reverse = dict(reversed(list(devices.items())))
    assert group(reverse) == pytest.approx(group(devices))
    assert group(devices)["sum and sf"] == pytest.approx(1e-8)


def test_missing_total_fails():
    with pytest.raises(NoiseTableError):
        read(LINES[1:])


def test_garbled_line_fails():
    with pytest.raises(NoiseTableError):
        read(LINES + ["inoise_total.m.x = nan"])
    with pytest.raises(NoiseTableError):
        read(LINES + ["half a line"])


def test_main_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "none.txt")]) == 1
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(LINES))
    assert main([str(path)]) == 0
    assert "inoise_na = 50.00" in capsys.readouterr().out
