# ==================================================================================================
#  test_spice.py
#  Tests of the ngspice runner and CDL conversion
# ==================================================================================================
import os

import pytest

from ichor import spice
from ichor.spice import SpiceError


# log reader
def test_figures_are_read_with_and_without_a_place():
    log = ("No. of Data Rows : 10\nv1                  =  1.234e-09\nsmax = 1.2 at=  1.21e-08\nnote: x\n"
           "qi                  =  4.95e-15 from=  1.2e-08 to=  2.2e-08\n")
    assert spice.read_log(log) == {"v1": 1.234e-09, "smax": 1.2, "qi": 4.95e-15}


@pytest.mark.parametrize("line", [
    "Error: measure  tq  (WHEN) : out of interval",
    " meas tran tq when v(q)=5 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Error on line 12 : xdut a b c2r_x1",
    "tran simulation(s) aborted",
    "Error: no such vector v(x)",
    "unknown subckt: c2q_x1",
    "Warning : voltage source va has non-increasing PWL time points.",
])
def test_an_error_line_fails(line):
    with pytest.raises(SpiceError):
        spice.read_log("v1 = 1\n" + line + "\n")


@pytest.mark.parametrize("log", ["q = nan\n", "q = inf\n", "q = 1.2V\n", "q = 1\nq = 2\n"])
def test_a_garbled_or_doubled_figure_fails(log):
    with pytest.raises(SpiceError):
        spice.read_log(log)


def test_a_figure_that_was_not_printed_fails():
    r = spice.Run("f", "", {"a": 1.0})
    assert r["a"] == 1.0
    with pytest.raises(SpiceError):
        r["b"]


# corner header and CDL
def test_header_of_each_corner_of_the_specification():
    c = spice.corners()
    assert list(c) == ["typ_1p20V_25C", "slow_1p08V_125C"]
    h = spice.header("slow_1p08V_125C")
    assert "cornerMOSlv.lib mos_ss" in h and ".temp 125" in h and ".param vdd=1.08" in h
    h = spice.header("typ_1p20V_25C")
    assert "cornerMOSlv.lib mos_tt" in h and ".temp 25" in h and ".param vdd=1.2" in h


def test_an_unknown_corner_fails():
    with pytest.raises(SpiceError):
        spice.header("nokit_corner")


@pytest.mark.parametrize("text", [
    '[[corner]]\nname = "a"\nvdd = 1.2\ntemp = 25\n',                    # no process
    'kind = "cells"\n',                                                  # no corner
    '[[corner]]\nname = "a"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n',   # not a process of the kit
])
def test_a_garbled_limits_file_fails(tmp_path, text):
    p = tmp_path / "limits.toml"
    p.write_text(text)
    with pytest.raises(SpiceError):
        spice.header("a", limits=str(p))


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError):
        spice.header("typ_1p20V_25C")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError):
        spice.spiceinit()


def test_cdl_devices_become_subcircuit_calls():
    cdl = "* c\n.SUBCKT x A Y VDD VSS\n*.PININFO A:I\nMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS x\n"
    out = spice.cdl_to_spice(cdl).splitlines()
    assert out[3] == "XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u"
    assert out[2] == "*.PININFO A:I" and out[1].startswith(".SUBCKT")


# real ngspice runs
DIVIDER = """* divider
{header}
v1 a 0 {{vdd}}
r1 a b 3k
r2 b 0 1k
.control
op
let vb = v(b)
echo "vb = $&vb"
.endc
.end
"""


def test_a_divider_matches_its_hand_calculation(tmp_path):
    # 1.08 V x 1k / (3k + 1k) = 0.27 V at the slow corner's supply
    r = spice.run(DIVIDER.format(header=spice.header("slow_1p08V_125C")), str(tmp_path / "run"))
    assert r["vb"] == pytest.approx(0.27, rel=1e-6)
    assert os.path.isfile(tmp_path / "run" / ".spiceinit")
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_a_deck_with_an_unknown_subcircuit_fails(tmp_path):
    deck = DIVIDER.format(header=spice.header("typ_1p20V_25C")).replace("r2 b 0 1k", "x1 b 0 nokit_cell")
    with pytest.raises(SpiceError):
        spice.run(deck, str(tmp_path / "run"))


def test_a_failed_measure_fails(tmp_path):
    deck = DIVIDER.format(header=spice.header("typ_1p20V_25C")).replace(
        "op\n", "tran 1n 10n\nmeas tran tx when v(b)=5 rise=1\n")
    with pytest.raises(SpiceError):
        spice.run(deck, str(tmp_path / "run"))


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", str(tmp_path / "no-ngspice"))
    with pytest.raises(SpiceError):
        spice.run(DIVIDER.format(header=spice.header("typ_1p20V_25C")), str(tmp_path / "run"))


def test_run_many_keeps_order_and_fails_on_one_failure(tmp_path):
    h = spice.header("typ_1p20V_25C")
    jobs = [(DIVIDER.format(header=h).replace("3k", r), str(tmp_path / f"r{i}")) for i, r in enumerate(["1k", "3k"])]
    a, b = spice.run_many(jobs, workers=2)
    assert a["vb"] == pytest.approx(0.6) and b["vb"] == pytest.approx(0.3)
    jobs.append((DIVIDER.format(header=h).replace("r2 b 0 1k", "x1 b 0 nokit_cell"), str(tmp_path / "bad")))
    with pytest.raises(SpiceError):
        spice.run_many(jobs, workers=2)


def test_subckt_ports_joins_continuations_and_leaves_parameters_out():
    text = "* x\n.subckt cell A B\n+ Q VDD VSS w=1\nX0 Q A VSS VSS n\n.ends\n"
    assert spice.subckt_ports(text, "cell") == ["A", "B", "Q", "VDD", "VSS"]
    assert spice.subckt_ports(".SUBCKT Cell A Y VDD VSS\n.ENDS\n", "Cell") == ["A", "Y", "VDD", "VSS"]
    with pytest.raises(ValueError):
        spice.subckt_ports(text, "nokit_cell")
