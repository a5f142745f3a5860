import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import sizing  # noqa: E402
from invref.tables import (AXES, CONDITIONS, DEVICES, QUANTITIES, Table, TableError,  # noqa: E402
                           bracket, falling_branch, table_path)

TABLES = ROOT / "build" / "gmid"


# unit counts, no tables needed

def test_copy_is_one_tenth_of_tail_in_units():
    counts = sizing.unit_counts()
    assert counts == {"m8": 5, "m5": 30, "m7": 100, "copy": 3}
    assert counts["copy"] * 10 == counts["m5"]


def test_unit_currents_follow_ibias():
    currents = sizing.unit_currents_ua()
    assert currents == pytest.approx({"m8": 10.0, "m5": 60.0, "m7": 200.0, "copy": 6.0})
    assert sizing.unit_currents_ua(ibias_ua=12.0)["copy"] == pytest.approx(7.2)


# interpolation helpers

def test_bracket_weights():
    assert bracket([0.0, 1.0, 2.0], 1.5) == (1, 2, 0.5)
    assert bracket([0.0, 1.0, 2.0], 0.25) == (0, 1, 0.25)
    assert bracket([0.0, 1.0, 2.0], 2.0) == (1, 2, 1.0)
    assert bracket([0.3], 0.3) == (0, 0, 0.0)


@pytest.mark.parametrize("value", [-0.1, 2.1])
def test_bracket_rejects_values_off_the_axis(value):
    with pytest.raises(TableError):
        bracket([0.0, 1.0, 2.0], value)


def test_falling_branch_starts_at_the_peak():
    efficiency, vgs = falling_branch(np.array([5.0, 20.0, 15.0, 10.0]), np.array([0.1, 0.2, 0.3, 0.4]))
    assert list(efficiency) == [20.0, 15.0, 10.0]
    assert list(vgs) == [0.2, 0.3, 0.4]


def square_law_arrays():
    """Square-law device: ID/W = k/L (VGS - VT)^2 with VT = 0.3 + 0.5*VSB, so gm/ID = 2/VOV."""
    lengths = np.array([1.0, 2.0])
    vsb = np.array([0.0, 0.2])
    vds = np.array([0.2, 0.6])
    vgs = np.linspace(0.31, 1.2, 891)
    grid_l, grid_vsb, grid_vds, grid_vgs = np.meshgrid(lengths, vsb, vds, vgs, indexing="ij")
    overdrive = grid_vgs - 0.3 - 0.5 * grid_vsb
    overdrive = np.where(overdrive > 1e-3, overdrive,
                         1e-3 * np.exp(np.minimum(overdrive, 1e-3) / 1e-3 - 1))
    arrays = {"length_um": lengths, "vsb": vsb, "vds": vds, "vgs": vgs}
    arrays["id_w"] = 100.0 / grid_l * overdrive ** 2 + 1e-9 * grid_vgs
    arrays["gm_id"] = 2.0 / overdrive
    arrays["gm_gds"] = 10.0 * grid_l * (1 + grid_vds)
    for name in QUANTITIES:
        arrays.setdefault(name, np.ones_like(grid_vgs))
    return arrays


def test_lookup_square_law_known_answers():
    table = Table(square_law_arrays())
    assert table.lookup("vgs", 1.0, 0.2, 0.0, gm_id=10.0) == pytest.approx(0.5, abs=2e-3)
    assert table.lookup("id_w", 1.0, 0.2, 0.0, gm_id=10.0) == pytest.approx(4.0, rel=2e-2)
    assert table.lookup("gm_id", 2.0, 0.2, 0.0, id_w=2.0) == pytest.approx(10.0, rel=1e-2)
    # body effect raises VGS by 0.5*VSB
    assert table.lookup("vgs", 1.0, 0.2, 0.2, gm_id=10.0) == pytest.approx(0.6, abs=2e-3)
    # halfway in VSB the gm/ID curves are averaged at equal VGS before the search:
    # 1/a + 1/(a - 0.1) = 10 gives a = (3 + sqrt(5))/20
    assert table.lookup("vgs", 1.0, 0.2, 0.1, gm_id=10.0) == \
        pytest.approx(0.3 + (3 + math.sqrt(5)) / 20, abs=2e-3)


def test_lookup_interpolates_vds_and_length():
    table = Table(square_law_arrays())
    assert table.lookup("gm_gds", 1.0, 0.4, 0.0, gm_id=10.0) == pytest.approx(14.0)
    assert table.lookup("gm_gds", 1.5, 0.2, 0.0, gm_id=10.0) == pytest.approx(18.0)
    assert table.lookup("gm_gds", 2.0, 0.6, 0.0, gm_id=10.0) == pytest.approx(32.0)


def test_lookup_rejects_bad_requests():
    table = Table(square_law_arrays())
    with pytest.raises(TableError):
        table.lookup("gm_gds", 3.0, 0.2, 0.0, gm_id=10.0)
    with pytest.raises(TableError):
        table.lookup("gm_gds", 1.0, 0.2, 0.0, gm_id=10.0, vgs=0.5)
    with pytest.raises(TableError):
        table.lookup("gm_gds", 1.0, 0.2, 0.0, gm_id=5000.0)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="sg13_lv_nmos_typical"):
        Table.load(tmp_path, "nmos", "typical")


def test_garbled_table_raises(tmp_path):
    table_path(tmp_path, "nmos", "typical").write_bytes(b"not an archive")
    with pytest.raises(TableError):
        Table.load(tmp_path, "nmos", "typical")

    arrays = square_law_arrays()
    del arrays["gm_gds"]
    np.savez(table_path(tmp_path, "pmos", "typical"), **arrays)
    with pytest.raises(TableError, match="gm_gds"):
        Table.load(tmp_path, "pmos", "typical")

    arrays = square_law_arrays()
    arrays["id_w"] = arrays["id_w"][..., ::-1]
    with pytest.raises(TableError, match="rise"):
        Table(arrays)


# formulas of the sizing script

def test_second_pole_full_expression():
    value = sizing.second_pole_hz(3e-3, 0.6e-12, 2.3e-12, 0.8e-12)
    assert value == pytest.approx(3e-3 * 0.8e-12 / (2 * math.pi * 3.70e-24), rel=1e-9)
    assert value == pytest.approx(103.2e6, rel=1e-3)


def test_unity_gain_two_poles():
    # GBW 50 MHz with a second pole at 50 MHz: fu = 50 MHz*sqrt((sqrt(5)-1)/2)
    stage = lambda f: 1e3 / (1 + 1j * f / 50e3)
    ugf, pm = sizing.unity_gain(stage, [50e6])
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert ugf == pytest.approx(50e6 * ratio, rel=1e-3)
    assert pm == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.1)


def test_unity_gain_zero_sign():
    stage = lambda f: 1e3 / (1 + 1j * f / 50e3)
    _, lead = sizing.unity_gain(stage, [50e6], [100e6])
    _, lag = sizing.unity_gain(stage, [50e6], [-100e6])
    _, plain = sizing.unity_gain(stage, [50e6])
    assert lead > plain + 10 and lag < plain - 10


def test_second_stage_dc_gain_and_miller_pole():
    # low output conductances, so the Miller term gm6*R1*R2*Cc sets the dominant pole
    gm1, gm6, g1, g2 = 400e-6, 3e-3, 2e-6, 6e-6
    arguments = (gm1, gm6, g1, g2, 0.5e-12, 2.3e-12, 0.8e-12, 0.0, 800.0, 0.0)
    low = sizing.second_stage(1.0, *arguments)
    assert abs(low) == pytest.approx(gm1 / g1 * gm6 / g2, rel=1e-3)
    # above the dominant pole the gain follows gm1/(2 pi f Cc)
    mid = sizing.second_stage(1e6, *arguments)
    assert abs(mid) == pytest.approx(gm1 / (2 * math.pi * 1e6 * 0.8e-12), rel=0.03)
    assert -100 < math.degrees(cmath.phase(mid) - cmath.phase(low)) < -80


def test_rppd_and_cmim_values():
    assert sizing.rppd_ohm(1.0, 2.92) == pytest.approx(260 * 2.92 / 1.006 + 70, rel=1e-9)
    assert sizing.rppd_ohm(1.0, 2.92, temperature=105) / sizing.rppd_ohm(1.0, 2.92) == \
        pytest.approx(1 + 170e-6 * 78)
    assert sizing.rppd_length_um(sizing.rppd_ohm(1.0, 4.0), 1.0) == pytest.approx(4.0)
    assert sizing.cmim_farad(23.04, 23.04) == pytest.approx(799.9e-15, rel=1e-3)
    assert sizing.cmim_farad(sizing.cmim_side_um(0.8e-12), sizing.cmim_side_um(0.8e-12)) == \
        pytest.approx(0.8e-12, rel=1e-6)


# checks on the built tables

def built_tables():
    for device in DEVICES:
        for condition in CONDITIONS:
            path = table_path(TABLES, device, condition)
            if not path.exists():
                pytest.skip(f"no gm/ID table {path}: run tools/gmid.py --out build/gmid")
    return {(device, condition): Table.load(TABLES, device, condition)
            for device in DEVICES for condition in CONDITIONS}


def test_built_tables_have_the_axes():
    tables = built_tables()
    nmos = tables["nmos", "typical"]
    assert all(name in nmos.axes for name in AXES)
    assert nmos.axes["length_um"][0] == pytest.approx(0.13)
    assert nmos.axes["length_um"][-1] == pytest.approx(5.0)
    assert nmos.axes["vsb"][-1] >= 0.5


def test_pair_point_is_moderate_inversion():
    nmos = built_tables()["nmos", "typical"]
    efficiency = nmos.lookup("gm_id", 1.0, 0.4, 0.3, id_w=30e-6 / (sizing.PAIR_W_UM * 1e-6))
    assert 10 < efficiency < 15


def test_constant_gm_bias_scale():
    tables = built_tables()
    typical = tables["nmos", "typical"]
    density = 30e-6 / (sizing.PAIR_W_UM * 1e-6)
    gm_typical = 30e-6 * typical.lookup("gm_id", 1.0, 0.4, 0.3, id_w=density)
    for corner, (condition, _, sheet, _) in sizing.CORNERS.items():
        scale = sizing.current_scale(tables, corner)
        table = tables["nmos", condition]
        current = 30e-6 * scale
        gm = current * table.lookup("gm_id", 1.0, 0.4, 0.3, id_w=current / (sizing.PAIR_W_UM * 1e-6))
        rb = sheet * (1 + 170e-6 * (sizing.TEMPERATURE[corner] - 27))
        assert gm * rb == pytest.approx(gm_typical * 260.0, rel=1e-3)
    assert sizing.current_scale(tables, "slow_hot") > 1.1
    assert sizing.current_scale(tables, "slow_cold") < 0.8
