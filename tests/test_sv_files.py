from pathlib import Path

import pytest

from golane import sv_files

FOLDER = Path(__file__).parent / "cases" / "sv_packages"


def names(paths):
    return [path.name for path in paths]


def test_package_before_its_importer():
    order = sv_files.ordered([FOLDER / "a_user.sv", FOLDER / "beta_pkg.sv", FOLDER / "zeta_pkg.sv"])
    assert names(order) == ["zeta_pkg.sv", "beta_pkg.sv", "a_user.sv"]
    order = sv_files.ordered([FOLDER / "zeta_pkg.sv", FOLDER / "beta_pkg.sv", FOLDER / "a_user.sv"])
    assert names(order) == ["zeta_pkg.sv", "beta_pkg.sv", "a_user.sv"]


def test_tree_reads_a_folder():
    order = sv_files.tree(FOLDER.parent, ["sv_packages"])
    assert names(order) == ["zeta_pkg.sv", "beta_pkg.sv", "a_user.sv"]


def test_import_loop_fails():
    with pytest.raises(sv_files.SourceError):
        sv_files.ordered([FOLDER / "loop_a.svh", FOLDER / "loop_b.svh"])


def test_empty_tree_fails(tmp_path):
    with pytest.raises(sv_files.SourceError):
        sv_files.tree(tmp_path, ["nothing"])
