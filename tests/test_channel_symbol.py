"""Channel symbol and testbench netlist tests"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "gercap_channel_tb.spice"


def subckt_ports(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .subckt {name} in {path}")


@pytest.fixture(scope="module")
def netlist():
    print("channel symbol: netlisting tb/gercap_channel_tb.sch with make tb")
    NETLIST.unlink(missing_ok=True)
    result = subprocess.run(["make", "--no-print-directory", "tb"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return re.sub(r"\n\+", " ", NETLIST.read_text())


def test_instance_follows_subckt_ports(netlist):
    print("channel symbol: instance nets in the order of the .subckt line")
    ports = subckt_ports(ROOT / "spice" / "gercap_channel.spice", "gercap_channel")
    assert ports == ["vdd", "vss", "in", "out", "pz", "ibias",
                     "n0", "n1", "n2", "n3", "n4", "n5"]
    calls = [line.split() for line in netlist.splitlines()
             if line.split() and line.split()[-1] == "gercap_channel"]
    assert len(calls) == 1, calls
    nets = calls[0][1:-1]
    assert len(nets) == 12
    # every testbench net carries the name of the port it feeds
    assert nets == ports


def test_includes_resolve(netlist):
    print("channel symbol: every file the symbol includes exists")
    includes = [line.split(maxsplit=1)[1].strip() for line in netlist.splitlines()
                if line.lower().startswith(".include ")]
    names = {Path(include).name for include in includes}
    assert {"gercap_channel.spice", "gercap_analog.spice", "pz_array.spice",
            "pz_decoder_cosim.spice", "csa_core.spice", "csa_bias.spice", "mf_unit.spice",
            "pz_switch.spice", "dark_servo.spice"} <= names
    assert str(ROOT / "spice" / "gercap_channel.spice") in includes
    for include in includes:
        assert Path(include).is_file(), include


def test_no_missing_symbol(netlist):
    print("channel symbol: no symbol left unresolved")
    assert "IS MISSING" not in netlist
    assert "$ROOT" not in (NETLIST.parent / "pz_decoder_cosim.spice").read_text()


def test_testbench_sources(netlist):
    print("channel symbol: supply ramp, ibias, injection and code pins for N = 25")
    lines = {line.split()[0].lower(): line for line in netlist.splitlines() if line.split()}
    assert lines["vvdd"].split()[1:3] == ["vdd", "0"]
    assert "pwl(0 0 1u 1.2)" in lines["vvdd"]
    assert lines["ibias"].split()[1:3] == ["vdd", "ibias"]
    assert "40.001u -50m" in lines["vstep"]
    assert lines["xrload"].split()[1:4] == ["pz", "vss", "vss"]
    code = sum(1 << bit for bit in range(6) if lines[f"rn{bit}"].split()[1] == "vdd")
    assert code == 25
