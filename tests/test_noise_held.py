# ------------------------------------------------------------------------------
# test_noise_held.py  the noise held by the next stage
# ------------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import pytest

import sys
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_held  # noqa: E402

CASES = Path(__file__).parent / "cases" / "noise"


def folder_with(tmp_path, held=None, ktc=None):
    for name, text in (("noise_held.txt", held), ("noise_ktc.txt", ktc)):
        if text is None:
            shutil.copy(CASES / name, tmp_path / name)
        elif text is not False:
            (tmp_path / name).write_text(text)
    return tmp_path


# ---- known case
def test_generators_add_up_and_the_next_stage_comes_out(tmp_path, capsys):
    assert noise_held.main([str(folder_with(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    own = math.sqrt(2e-4 ** 2 + 3e-4 ** 2 + 1e-4 ** 2)
    assert float(printed["vn_in_uv"]) == pytest.approx(own / 2 * 1e6, rel=1e-4)
    assert float(printed["next_switch_uv"]) == pytest.approx(math.sqrt(1e-7) / 2 * 1e6, rel=1e-4)
    total = math.sqrt((own / 2 * 1e6) ** 2 + 91.038650841 ** 2)
    assert float(printed["noise_total_uv"]) == pytest.approx(total, rel=1e-4)


def test_repeated_generator_lines_both_count():
    values = noise_held.read_values(CASES / "noise_held.txt")
    flicker = [value for name, value in values if name.endswith("_flicker")]
    assert flicker == [0.0, 2e-4]


# ---- files that must fail
@pytest.mark.parametrize("held", [
    "",
    "onoise_total = 5e-4\n",
    "onoise_total = 5e-4\nonoise_total_n.xota.xm1.nsg13_lv_pmos_idid = 5e-4\n",
    "onoise_total = 1e-3\nonoise_total_n.xota.xm1.nsg13_lv_pmos_idid = 3e-4\n"
    "onoise_total_n.xld.xsp.xmn.nsg13_lv_nmos_idid = 4e-4\n",
    "onoise_total = 5e-4\nonoise_total = 5e-4\n",
    "onoise_total = five\n",
])
def test_damaged_noise_file_fails(tmp_path, held):
    assert noise_held.main([str(folder_with(tmp_path, held=held))]) == 1


def test_missing_files_fail(tmp_path):
    assert noise_held.main([str(folder_with(tmp_path, held=False))]) == 1
    other = tmp_path / "other"
    other.mkdir()
    assert noise_held.main([str(folder_with(other, ktc=False))]) == 1


def test_ktc_file_without_its_value_fails(tmp_path):
    assert noise_held.main([str(folder_with(tmp_path, ktc="other = 1\n"))]) == 1
