# -----------------------------------------------------------------------------
# test_tables.py    Sizing-table reader, known answers and bad tables
# -----------------------------------------------------------------------------
import os

import pytest
import tables as T
from conftest import CASES


def case(name):
    return os.path.join(CASES, name)


def test_known_point_on_strong_inversion_branch():
    # gm/ID = 15 sits on the falling branch exactly at VGS 0.5 V, 4 uA/um
    idw, vgs = T.gmid_point(case("table_known.csv"), 0.5, 0.3, 15.0)
    assert idw == pytest.approx(4.0, rel=1e-9)
    assert vgs == pytest.approx(0.5, rel=1e-9)


def test_interpolates_between_rows_and_ignores_the_weak_inversion_side():
    # 25 lies between 30 (0.1 uA/um) and 20 (1.0 uA/um). The weak-inversion row at 0.2 V
    # also reads 25 and must not be taken.
    idw, vgs = T.gmid_point(case("table_known.csv"), 0.5, 0.3, 25.0)
    assert idw == pytest.approx(0.55, rel=1e-9)
    assert vgs == pytest.approx(0.35, rel=1e-9)


def test_other_length_is_kept_apart():
    with pytest.raises(T.TableError, match="outside"):
        T.gmid_point(case("table_known.csv"), 1.0, 0.3, 15.0)


def test_out_of_range_and_missing_sweep_fail():
    with pytest.raises(T.TableError, match="outside"):
        T.gmid_point(case("table_known.csv"), 0.5, 0.3, 40.0)
    with pytest.raises(T.TableError, match="no sweep"):
        T.gmid_point(case("table_known.csv"), 0.26, 0.3, 15.0)


def test_switch_lookup_picks_the_device_asked():
    assert T.switch_ron(case("switch_known.csv"), "tg", 0.55) == 5000
    assert T.switch_ron(case("switch_known.csv"), "pmos", 0.55) == 30000
    with pytest.raises(T.TableError):
        T.switch_ron(case("switch_known.csv"), "tg", 0.6)


@pytest.mark.parametrize("name,msg", [
    ("table_garbled.csv", "not a number"),
    ("table_nostamp.csv", "not a table made"),
    ("table_short_row.csv", "fields"),
    ("no_such_table.csv", "cannot read"),
])
def test_bad_tables_fail_with_a_clear_error(name, msg):
    with pytest.raises(T.TableError, match=msg):
        T.load(case(name))


def test_committed_tables_read():
    # every committed table loads, and a PMOS point near the OTA's bias is where the sweeps put it
    for f in sorted(os.listdir(T.HERE)):
        T.load(T.path_of(f))
    idw, vgs = T.gmid_point(T.path_of("gmid_pmos_tt.csv"), 0.5, 0.3, 18.0)
    assert 0.05 < idw < 5.0 and 0.2 < vgs < 0.7
