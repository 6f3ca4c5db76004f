import os
import re
import subprocess
import sys

from conftest import ROOT, fake_tool


def fake_ngspice(folder, body):
    fake_tool(folder, "ngspice", body)
    return dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", PDK_ROOT="/nokit")


def sweep_with(tmp_path, environment, figures, *options):
    command = [sys.executable, str(ROOT / "studies/corner_sweep.py"), "ac", figures, "--out", str(tmp_path / "out"),
               "--jobs", "4", *options]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)


def sweep(tmp_path, environment, figures):
    return sweep_with(tmp_path, environment, figures)


def test_sweep_passes_when_every_run_prints_its_figures(tmp_path):
    environment = fake_ngspice(tmp_path / "bin", "echo 'gain_db = 19.5'\necho 'f3db_hz             =  3.1e+06'\n")
    result = sweep(tmp_path, environment, "gain_db,f3db_hz")
    assert result.returncode == 0, result.stdout
    assert "45 of 45 runs clean" in result.stdout


def test_sweep_fails_on_a_missing_figure(tmp_path):
    environment = fake_ngspice(tmp_path / "bin", "echo 'gain_db = 19.5'\n")
    result = sweep(tmp_path, environment, "gain_db,f3db_hz")
    assert result.returncode == 1
    assert "missing f3db_hz" in result.stdout


def test_sweep_fails_on_an_ngspice_error(tmp_path):
    environment = fake_ngspice(tmp_path / "bin", "echo 'gain_db = 19.5'\necho 'Error: 1e200, 2 out of range for ^' >&2\n")
    result = sweep(tmp_path, environment, "gain_db")
    assert result.returncode == 1
    assert "1 ngspice errors" in result.stdout


def test_sweep_reads_no_figure_from_a_garbled_line(tmp_path):
    environment = fake_ngspice(tmp_path / "bin", "echo 'gain_db = nan'\n")
    result = sweep(tmp_path, environment, "gain_db")
    assert result.returncode == 1


def figure_from_header(sign):
    # the figure follows supply and temperature in the deck's header, with the sign given
    return ("v=$(grep '^.param vdd=' run.sp | cut -d= -f2)\n"
            "t=$(grep '^.temp ' run.sp | cut -d' ' -f2)\n"
            f"echo \"gain_db = $(awk -v v=$v -v t=$t 'BEGIN {{print {sign}(v * 1000 + t)}}')\"\n")


def test_sweep_reports_least_and_greatest_in_both_orders(tmp_path):
    result = sweep(tmp_path / "rising", fake_ngspice(tmp_path / "bin", figure_from_header("")), "gain_db")
    assert re.search(r"gain_db from 2960 at \('\w+', -40, 3\.0\) to 3725 at \('\w+', 125, 3\.6\)", result.stdout)
    result = sweep(tmp_path / "falling", fake_ngspice(tmp_path / "bin2", figure_from_header("-")), "gain_db")
    assert re.search(r"gain_db from -3725 at \('\w+', 125, 3\.6\) to -2960 at \('\w+', -40, 3\.0\)", result.stdout)


def test_hand_checks_stop_on_garbled_ngspice_output(tmp_path):
    environment = fake_ngspice(tmp_path / "bin", "echo 'gm = what'\n")
    result = subprocess.run([sys.executable, str(ROOT / "studies/preamp_hand_checks.py")], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "ngspice failed at tt" in result.stderr


def currents(environment):
    return subprocess.run([sys.executable, str(ROOT / "studies/preamp_currents.py")], capture_output=True,
                          text=True, env=environment, cwd=ROOT)


def test_currents_print_every_device(tmp_path):
    body = "grep '^print @m' currents.sp | sed 's/^print \\(.*\\)$/\\1 = 1.5e-06/'\n"
    result = currents(fake_ngspice(tmp_path / "bin", body))
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line for line in result.stdout.splitlines()[1:]}
    assert len(rows) == 41
    assert rows["xm1"].split()[-4:] == ["1.50", "1.50", "1.5", "1.5"]


def test_currents_stop_on_a_missing_device(tmp_path):
    body = "grep '^print @m' currents.sp | grep -v xm2 | sed 's/^print \\(.*\\)$/\\1 = 1.5e-06/'\n"
    result = currents(fake_ngspice(tmp_path / "bin", body))
    assert result.returncode != 0
    assert "ngspice failed at tt" in result.stderr


def test_currents_stop_on_garbled_ngspice_output(tmp_path):
    result = currents(fake_ngspice(tmp_path / "bin", "echo '@m.xdut.xcore.xm1.msky130[id] = what'\n"))
    assert result.returncode != 0


def test_sweep_overrides_a_bench_parameter(tmp_path):
    body = "grep -q '^.param vcm=1.4$' run.sp && echo 'gain_db = 19.5'\n"
    result = sweep_with(tmp_path, fake_ngspice(tmp_path / "bin", body), "gain_db", "--param", "vcm=1.4")
    assert result.returncode == 0, result.stdout
    assert "45 of 45 runs clean" in result.stdout


def test_sweep_refuses_a_parameter_the_bench_lacks(tmp_path):
    result = sweep_with(tmp_path, fake_ngspice(tmp_path / "bin", "echo 'gain_db = 19.5'\n"), "gain_db",
                        "--param", "nokit=1")
    assert result.returncode != 0
    assert "no line .param nokit=VALUE" in result.stderr
