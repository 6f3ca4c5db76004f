import os

import pytest

from tansel import cli

from conftest import fake_tool


def write_config(root, block="preamp"):
    (root / "signoff").mkdir()
    (root / "signoff" / f"{block}.toml").write_text('include = "x"\n')


def fake_signoff(folder, status):
    return fake_tool(folder, "signoff", f"echo \"$@\" > called\nexit {status}\n")


def test_unknown_block_is_refused(tmp_path):
    with pytest.raises(cli.TanselError, match="unknown block 'nokit'"):
        cli.run_signoff("nokit", tmp_path)


def test_missing_configuration_is_refused(tmp_path):
    with pytest.raises(cli.TanselError, match="no sign-off configuration"):
        cli.run_signoff("preamp", tmp_path)


def test_missing_signoff_tool_fails(tmp_path, monkeypatch):
    write_config(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(cli.TanselError, match="not on PATH"):
        cli.run_signoff("preamp", tmp_path)


@pytest.mark.parametrize("status", [0, 1, 2])
def test_exit_status_is_signoffs(tmp_path, monkeypatch, status):
    write_config(tmp_path)
    tools = fake_signoff(tmp_path / "bin", status)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    assert cli.run_signoff("preamp", tmp_path) == status
    assert (tmp_path / "called").read_text().split() == ["run", "signoff/preamp.toml"]


def test_main_reports_error_with_status_2(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["signoff", "nokit"]) == 2
    assert "unknown block" in capsys.readouterr().err
