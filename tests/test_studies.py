import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, fake_tool

sys.path.insert(0, str(ROOT / "studies"))

import chopper_fault_drive  # noqa: E402
import default_search_scan  # noqa: E402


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
    assert len(rows) == 42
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


def mismatch_scaling(tmp_path, body, seeds="3"):
    command = [sys.executable, str(ROOT / "studies/mismatch_scaling.py"), "--seeds", seeds, "--jobs", "3",
               "--out", str(tmp_path / "out")]
    return subprocess.run(command, capture_output=True, text=True, env=fake_ngspice(tmp_path / "bin", body), cwd=ROOT)


def test_mismatch_scaling_prints_mean_spread_and_pelgrom_figure(tmp_path):
    # seeds 1, 2 and 3 read 801, 802 and 803 mV
    result = mismatch_scaling(tmp_path, "echo \"vgs = 0.80$(sed -n 's/^.option seed=//p' run.sp)\"\n")
    assert result.returncode == 0, result.stderr
    rows = {line.rsplit(maxsplit=3)[0]: line.split()[-3:] for line in result.stdout.splitlines()[2:]}
    assert rows == {"m=16 mult=16": ["802.00", "1.000", "0.594"], "sixteen instances": ["802.00", "1.000", "0.594"],
                    "m=16 alone": ["802.00", "1.000", "2.377"]}


@pytest.mark.parametrize("body", ["echo 'vgs = what'\n", "echo 'no figure'\n", "echo 'vgs = 0.8'\nexit 1\n"])
def test_mismatch_scaling_stops_on_a_garbled_missing_or_failed_run(tmp_path, body):
    result = mismatch_scaling(tmp_path, body)
    assert result.returncode != 0
    assert str(tmp_path / "out" / "mult_1") in result.stderr


def test_mismatch_scaling_stops_when_every_seed_reads_the_same(tmp_path):
    result = mismatch_scaling(tmp_path, "echo 'vgs = 0.8'\n")
    assert result.returncode != 0
    assert "read the same VGS at every seed" in result.stderr


def default_search_at(tmp_path, false_crossing, log="default_search_physical.log"):
    # the false state's log at the crossing given by its corner file, temperature and supply
    process, temp, vdd = false_crossing
    body = (f"if grep -q '/corners/{process}.spice$' run.sp && grep -q '^.temp {temp}$' run.sp "
            f"&& grep -q '^.param vdd={vdd}$' run.sp; then cat {CASES / 'studies' / 'default_search_false.log'}; "
            f"else cat {CASES / 'studies' / log}; fi\n")
    command = [sys.executable, str(ROOT / "studies/default_search_scan.py"), "--jobs", "3",
               "--out", str(tmp_path / "out")]
    result = subprocess.run(command, capture_output=True, text=True, env=fake_ngspice(tmp_path / "bin", body),
                            cwd=ROOT)
    states = {" ".join(line.split()[:5]): line.split()[5:] for line in result.stdout.splitlines()[2:-1]
              if re.match(r"\w\w -?\d+ C [\d.]+ V ", line)}
    return result, states


@pytest.mark.parametrize("false_crossing, physical_crossing", [
    (("tt", -40, 3), ("fs", 125, 3.6)),
    (("fs", 125, 3.6), ("tt", -40, 3)),
])
def test_default_search_scan_tells_a_false_state_from_a_physical_one(tmp_path, false_crossing, physical_crossing):
    result, states = default_search_at(tmp_path, false_crossing)
    assert result.returncode == 0, result.stderr
    assert len(states) == 45
    false_name = "{} {} C {:.1f} V".format(*false_crossing)
    physical_name = "{} {} C {:.1f} V".format(*physical_crossing)
    assert states[false_name][:2] == ["false", "-64.25"]
    assert states[physical_name] == ["physical", "20.04", "0", "0"]
    assert "45 crossings: 44 physical, 1 false, 0 failed" in result.stdout
    assert f"false: {false_name}" in result.stdout


@pytest.mark.parametrize("garble", [
    "s/^gain_db .*$/gain_db = 2e/",
    "/^gain_db/d",
    "s/^outp = .*$/outp = -/",
    "/^outn = /d",
    "/^operating point ends$/d",
])
def test_default_search_scan_lists_a_garbled_or_missing_figure_as_failed(tmp_path, garble):
    log = tmp_path / "garbled.log"
    subprocess.run(["sed", garble, str(CASES / "studies" / "default_search_physical.log")], stdout=log.open("w"),
                   check=True)
    result, states = default_search_at(tmp_path, ("ss", 27, 3.3), log)
    assert result.returncode == 1
    assert states["ss 27 C 3.3 V"][:2] == ["false", "-64.25"]
    assert all(state[0] == "failed" for name, state in states.items() if name != "ss 27 C 3.3 V")
    assert "45 crossings: 0 physical, 1 false, 44 failed" in result.stdout


def test_default_search_scan_lists_a_crash_as_failed(tmp_path):
    result, states = default_search_at(tmp_path, ("ss", 27, 3.3), "default_search_physical.log; exit 1")
    assert result.returncode == 1
    assert states["ss 27 C 3.3 V"][:2] == ["false", "-64.25"]
    assert all(state[:3] == ["failed", "ngspice", "stopped"] for name, state in states.items()
               if name != "ss 27 C 3.3 V")
    assert "45 crossings: 0 physical, 1 false, 44 failed" in result.stdout


@pytest.mark.parametrize("node, output, gain_db, faults", [
    (3.39, 1.31, 20.99, ({}, {}, False)),
    (3.41, 1.31, 20.0, ({"node": 3.41}, {}, False)),
    (-0.09, 1.31, 19.01, ({}, {}, False)),
    (-0.11, 1.31, 20.0, ({"node": -0.11}, {}, False)),
    (1.0, 1.51, 20.0, ({}, {}, False)),
    (1.0, 1.53, 20.0, ({}, {"outp": 1.53}, False)),
    (1.0, 1.13, 20.0, ({}, {}, False)),
    (1.0, 1.11, 20.0, ({}, {"outp": 1.11}, False)),
    (1.0, 1.31, 21.01, ({}, {}, True)),
    (1.0, 1.31, 18.99, ({}, {}, True)),
])
def test_default_search_judges_each_margin(node, output, gain_db, faults):
    nodes = {"node": node, "outp": output, "outn": 1.32}
    assert default_search_scan.judge(nodes, gain_db, 3.3, 20.0, 0.4) == faults


def test_default_search_centres_the_outputs_on_the_setpoint():
    nodes = {"outp": 1.65, "outn": 1.65}
    assert default_search_scan.judge(nodes, 20.0, 3.3, 20.0, 0.5) == ({}, {}, False)
    assert default_search_scan.judge(nodes, 20.0, 3.3, 20.0, 0.4) == ({}, nodes, False)


def fault_drive(tmp_path, clean_log="chopper_drive_clean.log"):
    # the faulted log when the deck includes a netlist whose drvp pull-up takes drive2b
    body = (f"netlist=$(sed -n 's/^.include \\(.*preamp.spice\\)$/\\1/p' run.sp)\n"
            f"if grep -q '^xdpu switchp drive2b ' \"$netlist\"; "
            f"then cat {CASES / 'studies' / 'chopper_drive_faulted.log'}; "
            f"else cat {CASES / 'studies' / clean_log}; fi\n")
    command = [sys.executable, str(ROOT / "studies/chopper_fault_drive.py"), "--out", str(tmp_path / "out")]
    return subprocess.run(command, capture_output=True, text=True, env=fake_ngspice(tmp_path / "bin", body), cwd=ROOT)


def test_chopper_fault_drive_patches_a_copy_and_prints_both_netlists(tmp_path):
    committed = (ROOT / "design" / "preamp" / "preamp.spice").read_text()
    result = fault_drive(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[2:]}
    assert rows["drvp"] == ["3.300", "0.000", "2.912", "1.102"]
    assert rows["drvn"] == ["0.000", "3.300", "2.874", "1.102"]
    assert rows["xdut.xcore.switchn"] == ["0.000", "3.300", "2.874", "1.102"]
    assert (ROOT / "design" / "preamp" / "preamp.spice").read_text() == committed
    assert "xdpu switchp drive2b " in (tmp_path / "out" / "faulted" / "preamp.spice").read_text()


@pytest.mark.parametrize("garble", ["s/^drvn_second .*$/drvn_second = what/", "/^switchp_first /d"])
def test_chopper_fault_drive_stops_on_a_garbled_or_missing_figure(tmp_path, garble):
    log = tmp_path / "garbled.log"
    subprocess.run(["sed", garble, str(CASES / "studies" / "chopper_drive_clean.log")], stdout=log.open("w"),
                   check=True)
    result = fault_drive(tmp_path, log)
    assert result.returncode != 0
    assert str(tmp_path / "out" / "clean" / "run.log") in result.stderr


@pytest.mark.parametrize("levels, windows", [
    ((1.66, 1.64, 1.64, 1.66), {"ph1": "first", "ph2": "second"}),
    ((1.64, 1.66, 1.66, 1.64), {"ph1": "second", "ph2": "first"}),
    ((1.64, 1.64, 1.64, 1.66), None),
    ((1.66, 1.66, 1.64, 1.66), None),
    ((1.66, 1.64, 1.64, 1.64), None),
    ((1.66, 1.64, 1.66, 1.66), None),
])
def test_chopper_fault_drive_names_the_phase_of_each_window(levels, windows):
    figures = dict(zip(("ph1_first", "ph1_second", "ph2_first", "ph2_second"), levels))
    if windows is None:
        with pytest.raises(chopper_fault_drive.StudyError):
            chopper_fault_drive.phases(figures, 3.3)
    else:
        assert chopper_fault_drive.phases(figures, 3.3) == windows
