"""Chain noise measurement tests"""

import functools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_pulse import grid, write_wrdata
from script_output import assert_failed, figures

ROOT = Path(__file__).resolve().parent.parent
approx = functools.partial(pytest.approx, abs=0)
ELECTRON = 1.602176634e-19

# 3 and 4 uV from the shaper, 12 uV from the core: 13 uV in all
SOURCES = [
    ("onoise_total_n.xshaper.xshape.xm1.nsg13_lv_pmos", 5e-6),
    ("onoise_total_n.xshaper.xshape.xm1.nsg13_lv_pmos_idid", 3e-6),
    ("onoise_total_n.xshaper.xshape.xm1.nsg13_lv_pmos_flicker", 0.0),
    ("onoise_total_n.xshaper.xint.xrb.nr1", 4e-6),
    ("onoise_total_n.xshaper.xint.xrb.nr1_body thermal noise", 4e-6),
    ("onoise_total_n.xdut.xcore.xm1.nsg13_lv_nmos", 20e-6),
    ("onoise_total_n.xdut.xcore.xm1.nsg13_lv_nmos_idid", 12e-6),
]


def write_noise(path, sources, total=13e-6, extra=""):
    lines = ["inoise_total = 1.0e-15", f"onoise_total = {total:.6e}"]
    lines += [f"{name} = {value:.6e}" for name, value in sources]
    path.write_text("\n".join(lines) + "\n" + extra)
    return str(path)


def write_pulse(path, height):
    t = grid(400e-9, 0.2e-9)
    x = np.maximum(t - 100e-9, 0.0) / 25e-9
    return write_wrdata(path, t, 0.4 + height * (x**2 / 4.0) * np.exp(2.0 - x))


def run(tmp_path, noise, height=10e-3, extra=()):
    pulse_path = write_pulse(tmp_path / "so.dat", height)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "chain_noise.py"), "--noise", noise,
         "--pulse", pulse_path, "--t0", "100n", "--charge", "5f", *extra],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def test_known_answer(tmp_path):
    # 10 mV for 5 fC is 2 mV/fC, so 13 uV is 6.5 aC
    values = figures(run(tmp_path, write_noise(tmp_path / "noise.txt", SOURCES)))
    assert values["gain_mv_fc"] == approx(2.0, rel=1e-3)
    assert values["enc_e"] == approx(13e-6 / 2e12 / ELECTRON, rel=1e-3)
    assert values["shaper_share_pct"] == approx(100 * 25 / 169, rel=1e-6)
    assert values["noise_uv"] == approx(13.0, rel=1e-6)
    assert values["shaper_noise_uv"] == approx(5.0, rel=1e-6)


GROUPS = ("--group", "sh_int=xshaper.xint+xshaper.xbase", "--group", "sh_shape=xshaper.xshape",
          "--group", "channel=xdut")


def test_groups_known_answer(tmp_path):
    values = figures(run(tmp_path, write_noise(tmp_path / "noise.txt", SOURCES), extra=GROUPS))
    assert values["sh_int_uv"] == approx(4.0, rel=1e-6)
    assert values["sh_shape_uv"] == approx(3.0, rel=1e-6)
    assert values["channel_uv"] == approx(12.0, rel=1e-6)
    assert values["ungrouped_uv"] == 0.0


def test_groups_in_both_orders(tmp_path):
    noise = write_noise(tmp_path / "noise.txt", SOURCES)
    pairs = [GROUPS[i:i + 2] for i in range(0, len(GROUPS), 2)]
    forward = figures(run(tmp_path, noise, extra=GROUPS))
    backward = figures(run(tmp_path, noise, extra=[item for pair in pairs[::-1] for item in pair]))
    assert forward == backward


def test_group_without_sources_fails(tmp_path):
    noise = write_noise(tmp_path / "noise.txt", SOURCES)
    assert_failed(run(tmp_path, noise, extra=("--group", "bias=xshaper.xbias")), "no noise source")


def test_overlapping_groups_fail(tmp_path):
    noise = write_noise(tmp_path / "noise.txt", SOURCES)
    assert_failed(run(tmp_path, noise, extra=("--group", "shaper=xshaper", "--group",
                                              "sh_int=xshaper.xint")), "another group")


def test_garbled_group_fails(tmp_path):
    noise = write_noise(tmp_path / "noise.txt", SOURCES)
    assert run(tmp_path, noise, extra=("--group", "sh_int")).returncode != 0


def test_order_does_not_matter(tmp_path):
    forward = figures(run(tmp_path, write_noise(tmp_path / "a.txt", SOURCES)))
    backward = figures(run(tmp_path, write_noise(tmp_path / "b.txt", SOURCES[::-1])))
    assert forward == backward


def test_larger_pulse_lowers_enc(tmp_path):
    noise = write_noise(tmp_path / "noise.txt", SOURCES)
    small = figures(run(tmp_path, noise, 10e-3))["enc_e"]
    large = figures(run(tmp_path, noise, 20e-3))["enc_e"]
    assert large == approx(small / 2, rel=1e-3)


def test_sources_must_add_up(tmp_path):
    noise = write_noise(tmp_path / "noise.txt", SOURCES[:-1])
    assert_failed(run(tmp_path, noise), "add up")


def test_missing_total(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(f"{name} = {value:.6e}" for name, value in SOURCES) + "\n")
    assert_failed(run(tmp_path, str(path)), "onoise_total")


def test_garbled_line(tmp_path):
    noise = write_noise(tmp_path / "noise.txt", SOURCES, extra="onoise_total_n.x = abc\n")
    assert_failed(run(tmp_path, noise), "not a noise figure")


def test_missing_file(tmp_path):
    assert_failed(run(tmp_path, str(tmp_path / "none.txt")), "cannot read")


def test_negative_pulse_fails(tmp_path):
    noise = write_noise(tmp_path / "noise.txt", SOURCES)
    assert_failed(run(tmp_path, noise, -10e-3))
