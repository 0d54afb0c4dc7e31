# ==============================================================================
# test_build.py  generator repeatability and kit errors
# ==============================================================================

import filecmp
import os
import subprocess
import sys

import pytest

from uvtau import cells


def test_two_builds_give_equal_gds(root, tmp_path):
    # The first build is the one make just did; this is the second.
    name = "DLYE_X1"
    first = os.path.join(root, "build", "gds", f"{name}.gds")
    assert os.path.isfile(first), "run make before the tests"
    command = [sys.executable, "-m", "uvtau.build", "--gds", str(tmp_path / "gds"),
               "--lef", str(tmp_path / "lef"), name]
    subprocess.run(command, cwd=root, check=True, capture_output=True)
    assert filecmp.cmp(first, tmp_path / "gds" / f"{name}.gds", shallow=False)
    assert filecmp.cmp(os.path.join(root, "build", "lef", f"{name}.lef"),
                       tmp_path / "lef" / f"{name}.lef", shallow=False)


def test_unknown_kit_fails_with_its_name():
    from uvtau import devices
    with pytest.raises(devices.KitError, match="'nokit' is not supported"):
        devices.load_pcell_library("nokit")


def test_kit_missing_under_pdk_root_fails(monkeypatch, tmp_path):
    from uvtau import devices
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(devices.KitError, match="not found under PDK_ROOT"):
        devices.kit_root("nokit")


def test_unknown_cell_name_fails():
    with pytest.raises(KeyError, match="NOCELL"):
        cells.load("NOCELL")


def test_every_cell_declares_its_ports_in_schematic_order(root):
    from uvtau import pex
    for name in cells.NAMES + cells.BLOCKS:
        module = cells.load(name)
        ports = [pin for pin, _, _ in module.PINS]
        assert ports == pex.subckt_ports(os.path.join(root, "cells", f"{name}.cdl"), name)


def test_hv_mos_below_the_rated_length_is_refused():
    from uvtau import devices
    with pytest.raises(ValueError, match="0.6 um rated"):
        devices.nmos_hv(w=4.0, l=0.595)
    with pytest.raises(ValueError, match="0.5 um rated"):
        devices.pmos_hv(w=2.0, l=0.495)


def test_fault_patches_apply_and_say_what_they_are(root):
    import glob
    patches = sorted(glob.glob(os.path.join(root, "tests", "faults", "*.patch")))
    assert patches
    for path in patches:
        with open(path) as handle:
            assert handle.readline().startswith("Deliberate test bug"), path
        result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", path], cwd=root,
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{path}: {result.stdout}{result.stderr}"


@pytest.mark.parametrize("length, fingers", [(0.8, 3), (0.6, 1)])
def test_mos_geometry_matches_the_kit_pcell(length, fingers):
    import klayout.db as kdb
    from uvtau import devices, layers
    layout, cell = devices.static_pcell("nmosHV", {"w": f"{2 * fingers}u", "l": f"{length}u",
                                                   "ng": str(fingers)})
    dbu = layout.dbu

    def spans(layer):
        region = kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
        return sorted((round(b.left * dbu, 3), round(b.right * dbu, 3)) for b in (p.bbox() for p in region.each()))

    strips = spans(layers.METAL1)
    assert strips == [tuple(round(v, 3) for v in devices.mos_strip(length, i)) for i in range(fingers + 1)]
    gates = spans(layers.GATPOLY)
    assert gates == [tuple(round(v, 3) for v in devices.mos_gate(length, i)) for i in range(fingers)]
    active = spans(layers.ACTIV)
    assert active == [(0.0, round(devices.mos_active_width(length, fingers), 3))]
