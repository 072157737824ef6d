import argparse
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from laddroopsizer import benches, corners, spice
from laddroopsizer.designs import default

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SUPPLIES = (2.4, 3.6)
SETTINGS = (
    ("bench, 50 ns and reltol 1e-4", None, None),
    ("2 ns and reltol 1e-5", "2n", "1e-5"),
    ("50 ns and reltol 1e-3", None, "1e-3"),
)
BAND = 1e-3  # V around the value at the moved release
STARTUP_CORNERS = ("tt", "ff_hot")


# DECKS

def droop_deck(step=None, reltol=None, release=None):
    text = (benches.BENCHES / "droop.sp").read_text()
    if step is not None:
        text, count = re.subn(r"^(tran 1n \$&stop 0 )50n$", rf"\g<1>{step}", text, flags=re.M)
        if count != 1:
            raise SystemExit("benches/droop.sp has no tran line with a 50 ns bound")
    if reltol is not None:
        text, count = re.subn(r"^\.options reltol=1e-4$", f".options reltol={reltol}", text, flags=re.M)
        if count != 1:
            raise SystemExit("benches/droop.sp has no .options reltol=1e-4 line")
    if release is not None:
        # every time of the release and the return moves with it
        text, count = re.subn(r"\b21(\.\d+)?u", rf"{release}\1u", text)
        if count < 6:
            raise SystemExit("benches/droop.sp does not place the release at 21 us")
    return text


def startup_deck(step):
    text = (benches.BENCHES / "startup.sp").read_text()
    text, count = re.subn(r"^(tran 1n \$&stop 0 )100n$", rf"\g<1>{step}", text, flags=re.M)
    if count != 1:
        raise SystemExit("benches/startup.sp has no tran line with a 100 ns bound")
    return text


# RUNS

def figures(cells, folder, decks, corner, vdd):
    log = spice.run(benches.deck("droop", replace(corners.corner(corner), vdd=vdd), cells, benches=decks), folder)
    return spice.parse(log, ["droop_mv", "return_mv"])


def settling(cells, folder, decks, corner, vdd):
    # the whole run is written, and only the time up to the moved release is read
    control = ["wrdata vout.txt v(vout)"]
    text = benches.deck("droop", replace(corners.corner(corner), vdd=vdd), cells, control=control, benches=decks)
    spice.run(text, folder)
    rows = [line.split() for line in (Path(folder) / "vout.txt").read_text().splitlines() if line.strip()]
    points = [(float(row[0]), float(row[1])) for row in rows]
    before = [point for point in points if point[0] <= 41e-6]
    final = before[-1][1]
    outside = [time for time, value in before if time >= 1e-6 and abs(value - final) > BAND]
    return (max(outside) - 1e-6) * 1e6 if outside else 0.0


def startup(cells, folder, decks, corner):
    text = benches.deck("startup", replace(corners.corner(corner), vdd=3.6), cells, {"rload": "1T"}, benches=decks)
    return spice.parse(spice.run(text, folder), ["vout_peak", "t_settle_us"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="The droop bench on the extracted default design at finer and "
                                     "coarser settings and with the release moved to 41 us, and the no-load "
                                     "start-up at a finer time step")
    parser.add_argument("--runs", default="build/studies/bench_settings")
    parser.add_argument("--netlist", default=None, help="flat netlist, build/extracted/ldo18.spice by default")
    args = parser.parse_args(argv)

    ldo = default()
    cells = [Path(args.netlist)] if args.netlist else benches.extracted_cells(ldo)
    runs = Path(args.runs)
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(2) as pool:
        jobs = {}
        for index, (label, step, reltol) in enumerate(SETTINGS):
            decks = Path(scratch) / f"setting_{index}"
            decks.mkdir()
            (decks / "droop.sp").write_text(droop_deck(step, reltol))
            for vdd in SUPPLIES:
                folder = runs / f"setting_{index}_ss_hot_{vdd:g}"
                jobs[(label, vdd)] = pool.submit(figures, cells, folder, decks, "ss_hot", vdd)
        moved = Path(scratch) / "moved"
        moved.mkdir()
        (moved / "droop.sp").write_text(droop_deck(release=41))
        settled = {(corner, vdd): pool.submit(settling, cells, runs / f"moved_{corner}_{vdd:g}", moved, corner, vdd)
                   for corner in CORNERS for vdd in SUPPLIES}
        started = {}
        for step in ("100n", "10n"):
            decks = Path(scratch) / f"startup_{step}"
            decks.mkdir()
            (decks / "startup.sp").write_text(startup_deck(step))
            for corner in STARTUP_CORNERS:
                started[(step, corner)] = pool.submit(startup, cells, runs / f"startup_{step}_{corner}", decks, corner)

        print("ss_hot, extracted default design")
        print(f"{'setting':<30} {'VIN (V)':>7} {'B4 droop (mV)':>14} {'R2 at 10 us (mV)':>17}")
        for (label, vdd), job in jobs.items():
            found = job.result()
            print(f"{label:<30} {vdd:>7g} {found['droop_mv']:>14.2f} {found['return_mv']:>17.2f}")
        print(f"release at 41 us: time from the step at 1 us until VOUT stays within {BAND * 1e3:g} mV of its "
              "value at 41 us")
        for (corner, vdd), job in settled.items():
            print(f"{corner:<8} {vdd:>4g} V {job.result():>6.2f} us")
        print("start-up at no load, 3.6 V: time step bound, vout_peak (V), t_settle_us")
        for (step, corner), job in started.items():
            found = job.result()
            print(f"{step:<5} {corner:<8} {found['vout_peak']:.4f} {found['t_settle_us']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
