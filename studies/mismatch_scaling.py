import argparse
import math
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tansel.errors import TanselError  # noqa: E402
from tansel.size.check import parse_figure  # noqa: E402
from tansel.spice import corner_header, read_corners, run_deck  # noqa: E402

DECKS = ROOT / "tests" / "cases" / "mismatch"
FORMS = {"m=16 mult=16": "mult.sp", "sixteen instances": "fingers.sp", "m=16 alone": "m_alone.sp"}

# sw_mm_vth0 of nfet_g5v0d10v5 in the kit's global model parameters
MATCHING_MV_UM = 8.2
FINGER_AREA_UM2 = 11.9
FINGERS = 16
PELGROM_MV = {"m=16 mult=16": MATCHING_MV_UM / math.sqrt(FINGERS * FINGER_AREA_UM2),
              "sixteen instances": MATCHING_MV_UM / math.sqrt(FINGERS * FINGER_AREA_UM2),
              "m=16 alone": MATCHING_MV_UM / math.sqrt(FINGER_AREA_UM2)}


class StudyError(TanselError):
    pass


def sample_deck(deck, seed):
    corner = read_corners(ROOT / "signoff" / "preamp.limits.toml")["tt"]
    title, body = (DECKS / deck).read_text().split("\n", 1)

    # switch the kit's mismatch on after its models, and draw one sample by its seed, as signoff does
    return f"{title}\n{corner_header(corner)}.param MC_MM_SWITCH=1\n.option seed={seed}\n{body}"


def gate_voltage(out, deck, seed):
    folder = out / f"{deck.removesuffix('.sp')}_{seed}"
    result = run_deck(folder, "run.sp", sample_deck(deck, seed))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"ngspice stopped with status {result.returncode} in {folder}")
    try:
        return parse_figure(result.stdout, "vgs")
    except TanselError as error:
        raise StudyError(f"{error} in {folder}") from None


def spreads(out, seeds, jobs):
    runs = [(name, seed) for name in FORMS for seed in range(1, seeds + 1)]
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(gate_voltage, out, FORMS[name], seed) for name, seed in runs]
        try:
            voltages = [future.result() for future in futures]
        except TanselError:
            pool.shutdown(cancel_futures=True)
            raise

    figures = {}
    for name in FORMS:
        values = [voltage for (form, _), voltage in zip(runs, voltages) if form == name]
        spread = statistics.stdev(values)

        # a spread of zero means the kit's mismatch never reached the device
        if not spread > 0:
            raise StudyError(f"{name} read the same VGS at every seed, see {out}")
        figures[name] = (statistics.fmean(values), spread)
    return figures


def main():
    parser = argparse.ArgumentParser(description="VGS spread of a sixteen-finger nfet in three forms over many seeds")
    parser.add_argument("--seeds", type=int, default=300, help="run seeds 1 to SEEDS")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/studies/mismatch_scaling")
    arguments = parser.parse_args()
    if arguments.seeds < 2:
        parser.error("a spread needs at least 2 seeds")
    if arguments.jobs < 1:
        parser.error("--jobs needs at least 1")

    try:
        figures = spreads(Path(arguments.out).resolve(), arguments.seeds, arguments.jobs)
    except TanselError as error:
        sys.exit(f"mismatch scaling: {error}")

    print(f"VGS of one nfet_g5v0d10v5 of sixteen 11.9/1 um fingers at 50 uA, tt, 27 C, seeds 1 to {arguments.seeds}")
    print(f"{'form':18} {'mean VGS (mV)':>14} {'spread (mV)':>12} {'Pelgrom (mV)':>13}")
    for name, (mean, spread) in figures.items():
        print(f"{name:18} {mean * 1e3:14.2f} {spread * 1e3:12.3f} {PELGROM_MV[name]:13.3f}")


if __name__ == "__main__":
    main()
