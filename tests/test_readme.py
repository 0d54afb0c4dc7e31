# ==============================================================================
# test_readme.py  the README's OpenSTA example runs and reads as quoted
# ==============================================================================

import os
import re
import subprocess

import pytest

SECTION = "### 5.3 Timing"


def readme(root):
    with open(os.path.join(root, "README.md")) as handle:
        text = handle.read()
    assert SECTION in text, f"README.md has no section {SECTION!r}"
    return text[text.index(SECTION):]


def block(text, language):
    match = re.search(rf"```{language}\n(.*?)```", text, re.S)
    assert match, f"no {language} block in the README's timing section"
    return match.group(1)


def arrivals(log):
    found = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", log, re.M)
    return [float(value) * 1e3 for value in found]


@pytest.fixture(scope="module")
def example(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("readme")
    section = readme(root)
    (folder / "line6.v").write_text(block(section, "verilog"))
    script = block(section, "tcl").replace("lib/", os.path.join(root, "lib") + "/")
    (folder / "line6.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "line6.tcl"],
                            cwd=folder, capture_output=True, text=True)
    return section, result


def test_script_runs_without_a_warning(example):
    _, result = example
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^\s*(warning|error)\b", result.stdout + result.stderr, re.I | re.M), \
        result.stdout


def test_quoted_figures_are_the_script_s(example):
    section, result = example
    quoted = re.search(r"The first report reads (-?[\d.]+) ps and the second (-?[\d.]+) ps", section)
    assert quoted, "the README quotes no figures of its script"
    found = arrivals(result.stdout)
    assert len(found) == 2, result.stdout
    assert [round(value, 2) for value in found] == [float(quoted.group(1)), float(quoted.group(2))]


def test_paths_run_through_six_stages_on_their_rails(example):
    _, result = example
    reports = result.stdout.split("Startpoint:")[1:]
    assert len(reports) == 2
    fall, rise = reports
    assert re.findall(r"u(\d)/Y \(DLYE_X1\)", fall) == ["1", "2", "3", "4", "5", "6"]
    assert re.findall(r"u(\d)/YN \(DLYE_X1\)", rise) == ["1", "2", "3", "4", "5"]
    assert re.findall(r"u(\d)/Y \(DLYE_X1\)", rise) == ["6"]
