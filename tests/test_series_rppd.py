# ==============================================================================
# test_series_rppd.py  sizing and drawing of the tail series rppd
# ==============================================================================

import os
import re
import shutil
import subprocess

import pytest

from uvtau import devices, layers
from uvtau.cells import dlye_x1


# ---- sizing ------------------------------------------------------------------

@pytest.mark.parametrize("current, contacts", [(1.2e-3, 4), (1.201e-3, 5), (0.3e-3, 1), (0.301e-3, 2)])
def test_width_holds_one_contact_per_rated_current(current, contacts):
    w, _ = devices.series_rppd(current, 2000.0)
    assert devices.head_contacts(w) >= contacts
    assert devices.head_contacts(w - devices.WIDTH_STEP) < contacts or w == devices.MIN_RPPD_WIDTH


@pytest.mark.parametrize("current", [1.0e-3, 1.52e-3, 5.0e-3])
def test_width_meets_the_current_density(current):
    w, _ = devices.series_rppd(current, 1000.0)
    assert current / w <= devices.RPPD_DENSITY + 1e-12


def test_stage_resistors_by_hand():
    # 1 mA needs ceil(1 / 0.3) = 4 contacts: 4 x 0.16 + 3 x 0.18 + 2 x 0.07 =
    # 1.32 um, 1.4 um in steps of 0.1. At 1.4 um the two ends give 50 ohm and
    # each um of length 259 / 1.406 = 184.2 ohm.
    assert devices.series_rppd(1e-3, 500.0) == (1.4, 2.445)
    assert devices.series_rppd(1e-3, 250.0) == (1.4, 1.085)
    assert devices.rppd_resistance(1.4, 2.445) == pytest.approx(500.4, abs=0.5)


@pytest.mark.parametrize("current, ohms", [(0.0, 500.0), (-1e-3, 500.0), (1e-3, 0.0), (1e-3, 20.0)])
def test_sizes_that_cannot_be_drawn_are_refused(current, ohms):
    with pytest.raises(ValueError):
        devices.series_rppd(current, ohms)


def test_resistance_agrees_with_the_kit_model(tmp_path):
    # A second figure from ngspice on the kit's rppd model at tt, 27 C.
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, tmp_path / ".spiceinit")
    (tmp_path / "r.sp").write_text(
        "rppd of the follower\n.lib cornerRES.lib res_typ\nv1 a 0 1\n"
        "x1 a 0 0 rppd w=1.4u l=2.445u b=0 m=1\n"
        ".control\nset num_threads=1\nop\nprint -1/i(v1)\n.endc\n.end\n")
    environment = dict(os.environ, PDK_ROOT=root, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "r.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    match = re.search(r"-1/i\(v1\)\s*=\s*([-+0-9.eE]+)", result.stdout)
    assert result.returncode == 0 and match, result.stdout + result.stderr
    assert float(match.group(1)) == pytest.approx(devices.rppd_resistance(1.4, 2.445), rel=0.005)


# ---- drawing -----------------------------------------------------------------

def test_square_heads_hold_the_rated_contacts():
    import klayout.db as kdb
    devices.activate()
    component = devices.rppd(1.4, 2.445, square=True)
    layout = component.kcl.layout
    cuts = [shape.dbbox() for shape in component.kdb_cell.shapes(layout.layer(*layers.CONT)).each()]
    assert len(cuts) == 2 * devices.head_contacts(1.4) == 8
    assert all(abs(box.width() - layers.CONT_SIZE) < 1e-6 and abs(box.height() - layers.CONT_SIZE) < 1e-6
               for box in cuts)
    poly = kdb.Region(component.kdb_cell.begin_shapes_rec(layout.layer(*layers.GATPOLY)))
    for box in cuts:
        inner = kdb.DBox(box.left - 0.07, box.bottom - 0.07, box.right + 0.07, box.top + 0.07)
        assert (kdb.Region(inner.to_itype(layout.dbu)) - poly).is_empty()


def test_head_pad_vias_carry_the_tail_current():
    width = dlye_x1.HEAD[1] - dlye_x1.HEAD[0] + dlye_x1.PAD_REACH
    height = 1.4 - 2 * dlye_x1.HEAD_INSET
    assert dlye_x1.via_count(width, height) * dlye_x1.VIA_CURRENT >= dlye_x1.TAIL_CURRENT
