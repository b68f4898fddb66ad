import math

import pytest

from measure.__main__ import main
from measure.noise import grouped, read_totals


def write(path, total, devices):
    lines = [f"onoise_total = {total:.6e}"]
    for name, value in devices.items():
        lines.append(f"onoise_total_{name} = {1e3 * value:.6e}")
        lines.append(f"onoise_total_{name}_thermal = {0.6 * value:.6e}")
        lines.append(f"onoise_total_{name}_flicker = 0.000000e+00")
        lines.append(f"onoise_total_{name}_flicker = {0.48 * value:.6e}")
        lines.append(f"onoise_total_{name}_body thermal noise = {0.64 * value:.6e}")
    lines.append("inoise_total = 1.0e-3")
    path.write_text("\n".join(lines) + "\n")


HOLD = {
    "n.xdut.xcore.xota.xinp.nsg13_lv_nmos": 40e-6,
    "n.xdut.xcore.xota.xinn.nsg13_lv_nmos": 40e-6,
    "n.xdut.xcore.xota.xsrcp.nsg13_lv_pmos": 30e-6,
    "n.xdut.xcore.xchb.xoutputp.xmain.nsg13_lv_nmos": 20e-6,
    "n.xdut.xcore.xchb.xflipp.xmain.nsg13_lv_nmos": 8e-6,
    "n.xdut.xcore.xchb.xsumming.xmainp.nsg13_lv_nmos": 6e-6,
    "n.xdut.xcore.xcmfb.xsap1.xn.nsg13_lv_nmos": 5e-6,
    "r.xdut.xref.xtop1.rr1": 3e-6,
    "n.xdut.xphase.xm1b.xn.nsg13_lv_nmos": 1e-6,
}


def test_device_share_is_the_sum_of_its_sources(tmp_path):
    write(tmp_path / "hold.txt", 70e-6, HOLD)
    total, devices = read_totals(tmp_path / "hold.txt")
    assert total == pytest.approx(70e-6)
    assert set(devices) == set(HOLD)
    for name, value in HOLD.items():
        assert devices[name] == pytest.approx(value, rel=1e-5)


def test_a_device_without_sources_keeps_its_total(tmp_path):
    (tmp_path / "hold.txt").write_text("onoise_total = 3e-6\nonoise_total_r.x1.r1 = 3e-6\n")
    assert read_totals(tmp_path / "hold.txt")[1] == {"r.x1.r1": 3e-6}


def test_groups_add_in_power():
    groups = grouped(HOLD)
    assert groups["ota_input_pair"] == pytest.approx(math.hypot(40e-6, 40e-6))
    assert groups["ota"] == pytest.approx(30e-6)
    assert groups["output_switch"] == pytest.approx(20e-6)
    assert groups["loop_switches"] == pytest.approx(10e-6)
    assert groups["cmfb"] == pytest.approx(5e-6)
    assert groups["reference_bias"] == pytest.approx(3e-6)
    assert groups["other"] == pytest.approx(1e-6)


def test_noise_bench_adds_sampled_and_held(tmp_path, capsys):
    write(tmp_path / "noise_hold.txt", 90e-6, HOLD)
    write(tmp_path / "noise_sample.txt", 120e-6, {"n.xdut.xcore.xcha.xtopp.nsg13_lv_pmos": 120e-6})
    assert main(["noise", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    assert figures["noise_uv"] == pytest.approx(150.0, rel=1e-6)
    assert figures["hold_uv"] == pytest.approx(90.0, rel=1e-6)
    assert figures["sample_uv"] == pytest.approx(120.0, rel=1e-6)
    ota = math.hypot(math.hypot(40, 40), 30)
    assert figures["hold_ota_uv"] == pytest.approx(ota, rel=1e-5)
    assert figures["ota_input_pair_pct"] == pytest.approx(100 * 3200 / ota**2, rel=1e-5)


def test_missing_or_garbled_noise_fails(tmp_path):
    assert main(["noise", "--dir", str(tmp_path)]) == 1
    write(tmp_path / "noise_hold.txt", 90e-6, HOLD)
    (tmp_path / "noise_sample.txt").write_text("onoise_total = 1e-4\ngarbage line\n")
    assert main(["noise", "--dir", str(tmp_path)]) == 1
    (tmp_path / "noise_sample.txt").write_text("onoise_total = nan\n")
    assert main(["noise", "--dir", str(tmp_path)]) == 1
    (tmp_path / "noise_sample.txt").write_text("inoise_total = 1e-4\n")
    assert main(["noise", "--dir", str(tmp_path)]) == 1


def test_noise_of_renumbered_devices_prints_no_split(tmp_path, capsys):
    renumbered = {"n.xcore.m17.nsg13_lv_nmos": 60e-6, "n.xcore.m18.nsg13_lv_nmos": 80e-6}
    write(tmp_path / "noise_hold.txt", 100e-6, renumbered)
    write(tmp_path / "noise_sample.txt", 100e-6, renumbered)
    assert main(["noise", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    assert figures["noise_uv"] == pytest.approx(100 * math.sqrt(2), rel=1e-5)
    assert "hold_ota_uv" not in figures
    assert "no split" in out
