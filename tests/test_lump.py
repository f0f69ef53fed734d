import pytest

from bilharm import lump
from bilharm.measure import MeasurementError

BANK = """* bank
.subckt bank ref floor t0 t1 vss
xa0_00 ref t0 vss unit
xa1_00 ref t1 vss unit
xa1_01 ref t1
+ vss unit
xh0c ref h0 cap w=1u
xf_00 floor vss vss unit
xa1_02 ref t1 vss unit
xf_01 floor vss vss unit
xodd ref t1 vss unit w=2u
.ends bank
.subckt unit top gate vss
xc top plate cap w=1u
xs plate gate vss vss nmos w=0.6u l=0.13u
.ends unit
"""


def test_groups_are_written_once_with_m_in_place():
    lines = lump.lump(BANK, "unit").splitlines()
    assert "xa0_c ref a0_plate cap w=1u m=1" in lines
    assert "xa1_c ref a1_plate cap w=1u m=3" in lines
    assert "xa1_s a1_plate t1 vss vss nmos w=0.6u l=0.13u m=3" in lines
    assert "xf_s f_plate vss vss vss nmos w=0.6u l=0.13u m=2" in lines
    # an instance with its own parameters is left alone, and so is the definition
    assert "xodd ref t1 vss unit w=2u" in lines
    assert "xc top plate cap w=1u" in lines
    assert lines.index("xa1_c ref a1_plate cap w=1u m=3") < lines.index("xh0c ref h0 cap w=1u")
    assert lines.index("xh0c ref h0 cap w=1u") < lines.index("xf_c floor f_plate cap w=1u m=2")
    assert not any(line.startswith("xa1_0") for line in lines)


def test_counts_follow_the_source_in_either_order():
    moved = BANK.replace("xa1_02 ref t1 vss unit\n", "").replace("xa0_00 ref t0 vss unit\n",
                                                                 "xa0_00 ref t0 vss unit\nxa1_02 ref t1 vss unit\n")
    assert "xa1_c ref a1_plate cap w=1u m=3" in lump.lump(moved, "unit").splitlines()


def test_refuses_missing_pieces(tmp_path):
    with pytest.raises(MeasurementError, match="no definition of unit"):
        lump.lump(".subckt bank a b\nxa a b unit\n.ends bank\n", "unit")
    with pytest.raises(MeasurementError, match="no instance of unit"):
        lump.lump(BANK.replace(" unit\n", " other\n").replace(".subckt other", ".subckt unit"), "unit")
    with pytest.raises(MeasurementError, match="has 2 nodes"):
        lump.lump(BANK.replace("xa0_00 ref t0 vss unit", "xa0_00 ref t0 unit"), "unit")
    with pytest.raises(MeasurementError, match="no such file"):
        lump.main(["lump", str(tmp_path / "none.sp"), "unit", str(tmp_path / "out.sp")])
