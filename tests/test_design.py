import math
import subprocess
import sys

import pytest

from orcdqs import design
from orcdqs.spice import ROOT


def test_nominal_design_crosses_at_fc():
    chosen = design.design(15e9, icp=8e-6)
    assert chosen.loop().crossover() == pytest.approx(4.5e6, rel=1e-9)
    assert chosen.fz == pytest.approx(4.5e6 / 8, rel=1e-12)
    assert chosen.fp3 == pytest.approx(4.5e6 * 5, rel=1e-12)
    assert chosen.unit_current == pytest.approx(8e-6 / 14, rel=1e-12)
    assert chosen.r == pytest.approx(3.427e3, rel=0.002)
    assert chosen.c1 == pytest.approx(82.56e-12, rel=0.002)
    assert chosen.c2 == pytest.approx(chosen.c1 / 39, rel=1e-12)
    assert chosen.r_textbook == pytest.approx(2 * math.pi * 14 * 4.5e6 * 40 / (39 * 15e9 * 8e-6), rel=1e-12)


def test_fixed_resistor_gives_the_pump_current():
    chosen = design.design(15e9, r=3.427e3)
    assert chosen.icp == pytest.approx(8e-6, rel=0.002)
    assert chosen.loop().crossover() == pytest.approx(4.5e6, rel=1e-9)


def test_gain_per_volt_form():
    direct = design.design(15e9, icp=8e-6)
    relative = design.design(gain_per_volt=15e9 / 3.5e9, icp=8e-6)
    elsewhere = design.design(gain_per_volt=15e9 / 3.75e9, frequency=3.75e9, icp=8e-6)
    assert relative.r == pytest.approx(direct.r, rel=1e-12)
    assert elsewhere.c1 == pytest.approx(direct.c1, rel=1e-12)


def test_resistor_goes_inversely_with_gain_and_current():
    nominal = design.design(15e9, icp=8e-6)
    assert design.design(30e9, icp=8e-6).r == pytest.approx(nominal.r / 2, rel=1e-9)
    assert design.design(15e9, icp=16e-6).r == pytest.approx(nominal.r / 2, rel=1e-9)
    assert design.design(15e9, icp=8e-6, n=16).r == pytest.approx(nominal.r * 16 / 14, rel=1e-9)


def test_regulator_pole_is_designed_in():
    bare = design.design(15e9, icp=8e-6, w_reg=math.inf)
    regulated = design.design(15e9, icp=8e-6)
    assert regulated.r > bare.r
    assert regulated.loop().crossover() == pytest.approx(4.5e6, rel=1e-9)


@pytest.mark.parametrize("arguments", [dict(icp=8e-6), dict(kvco=15e9), dict(kvco=15e9, gain_per_volt=4.3, icp=8e-6),
                                       dict(kvco=15e9, icp=8e-6, r=3e3), dict(kvco=-15e9, icp=8e-6),
                                       dict(kvco=float("nan"), icp=8e-6), dict(kvco=15e9, icp=0.0),
                                       dict(kvco="15G", icp=8e-6), dict(kvco=15e9, icp=8e-6, n=14.5),
                                       dict(kvco=15e9, icp=8e-6, zero_ratio=0.1, pole_ratio=5)])
def test_garbled_request_fails(arguments):
    with pytest.raises(design.DesignError):
        design.design(**arguments)


def test_main_prints_name_value_lines():
    done = subprocess.run([sys.executable, "-m", "orcdqs.design"], cwd=ROOT, capture_output=True, text=True, check=True)
    values = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert values["kvco15_icp8_r_kohm"] == pytest.approx(3.427, rel=0.002)
    assert values["kvco10_icp8_fc_mhz"] == pytest.approx(4.5, rel=1e-3)
    assert 0.5 < values["peaking_sampled_db"] < 1.5
