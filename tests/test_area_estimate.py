import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import area_estimate as area  # noqa: E402

NETLIST = """* known devices
.subckt known a b
XM1 a b a a sg13_hv_pmos w=2u l=3u ng=1 m=1
XR1 a b VSS rppd w=0.4u l=1m m=1 b=0
XQ1 a b VSS VSS npn13G2 Nx=2
XC1 a b cap_cmim w=10u l=20u m=1
R2 a b 1k
.ends
"""


def test_known_netlist():
    # MOS 3 x 4, rppd 1000 x 1.0, npn 2 x 30, MIM 200, then 1.5 x for wiring
    assert area.netlist_area_um2(NETLIST) == pytest.approx(1.5 * (12 + 1000 + 60 + 200))


def test_multiplier_and_units():
    assert area.device_area_um2("XM1 a b c d sg13_hv_nmos w=1u l=1u m=2") == pytest.approx(8.0)
    assert area.device_area_um2("XR a b c rppd w=0.4u l=2m") == pytest.approx(2000.0)
    assert area.device_area_um2("Xbuf a b c d sg13g2_buf_1") is None


def test_bad_input_fails():
    with pytest.raises(area.AreaError, match="no l"):
        area.device_area_um2("XM1 a b c d sg13_hv_nmos w=1u")
    with pytest.raises(area.AreaError, match="unreadable"):
        area.device_area_um2("XM1 a b c d sg13_hv_nmos w=1x l=1u")
    with pytest.raises(area.AreaError, match="no kit device"):
        area.netlist_area_um2("* empty\nR1 a b 1k\n")
