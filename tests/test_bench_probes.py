# ============================================================================
# test_bench_probes.py  Benches that sum device currents name every device
# ============================================================================
#
# The trigger, clamp and start-up benches read the clamp's channel current as
# the sum of the drain currents of its instances, by hierarchical name. A
# bench that names fewer instances than cells/lavis_clamp.sp holds reads a
# fraction of the current and no simulation shows it, so the names are
# compared here with the cell.

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CLAMP = ROOT / "cells" / "lavis_clamp.sp"
PROBE = re.compile(r"@n\.x1\.xanalog\.xclamp\.(xm\d+)\.nsg13_hv_nmos\[ids\]", re.IGNORECASE)


def clamp_devices(text):
    body = re.search(r"^\.subckt lavis_clamp .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert body, "cells/lavis_clamp.sp holds no lavis_clamp subcircuit"
    names = re.findall(r"^(XM\d+)\s", body.group(0), re.MULTILINE | re.IGNORECASE)
    return {name.lower() for name in names}


def probed(text, keyword):
    """Devices named in the save list or in the let iclamp sum of a deck."""
    if keyword == "save":
        block = re.search(r"^\s*save .*?(?=^\s*[^+\s])", text, re.MULTILINE | re.DOTALL)
    else:
        block = re.search(r"^\s*let iclamp = .*?(?=^\s*[^+\s])", text, re.MULTILINE | re.DOTALL)
    assert block, f"no {keyword} of the clamp current"
    return [name.lower() for name in PROBE.findall(block.group(0))]


def test_the_clamp_has_fifteen_devices():
    assert len(clamp_devices(CLAMP.read_text())) == 15


@pytest.mark.parametrize("bench", ["trigger", "clamp", "startup"])
@pytest.mark.parametrize("keyword", ["save", "let"])
def test_bench_sums_every_clamp_device(bench, keyword):
    devices = clamp_devices(CLAMP.read_text())
    names = probed((ROOT / "benches" / f"{bench}.sp").read_text(), keyword)
    assert sorted(names) == sorted(devices), f"{bench}.sp {keyword}: {sorted(set(devices) - set(names))} missing"


def test_a_missing_device_is_found():
    text = "save @n.x1.xanalog.xclamp.xm0.nsg13_hv_nmos[ids]\n+ @n.x1.xanalog.xclamp.xm1.nsg13_hv_nmos[ids]\ntran 1n 1u\n"
    assert probed(text, "save") == ["xm0", "xm1"]
    assert set(probed(text, "save")) != {"xm0", "xm1", "xm2"}


def test_a_deck_without_the_sum_fails():
    with pytest.raises(AssertionError):
        probed("tran 1n 1u\n", "let")
