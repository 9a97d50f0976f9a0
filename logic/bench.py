import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from logic import run

CASES = [
    ("clean_tt", "clean link at tt"),
    ("slow_step", "slow-corner steps of 30 to 38 ps, 0.45 UI eye, MIN_RUN 4"),
    ("stuck_low", "lane 5 stuck at 0, repaired"),
    ("stuck_high", "lane 11 stuck at 1, repaired"),
    ("dead_spare", "dead spare"),
    ("skew_fail", "lane 5 stuck and lane 9 skewed by 2.5 UI, LINK_FAIL with SKEW"),
    ("split_fast", "all 17 lanes split across codes 0 and 31 at the fast-corner step"),
    ("no_clock", "no forwarded clock, CLOCK_FAIL readable on the bus"),
    ("divider_phases", "payload unrotated from every divider start phase"),
    ("shifting_host", "host shifts lanes while rx_logic substitutes, caught in VERIFY"),
    ("remap_lost", "remap never written, caught in VERIFY"),
    ("drift_idle_spare", "1.89 V, -40 C to 1.71 V, 125 C with the spare idle"),
    ("drift_after_repair", "1.89 V, -40 C to 1.71 V, 125 C after a repair"),
    ("recentre", "lane trained near the low end, re-centred through the spare"),
    ("warming_fast", "ff at 1.89 V from -40 C to 125 C, a lane trained at code 1 or 2 and UI_CODES 29"),
    ("late_ack", "management path acks after 400 words"),
    ("no_ack", "management path never acks"),
    ("refclk_exact", "forwarded clock exactly 20 times refclk"),
    ("reset", "no unknown output of either top through reset and bring-up"),
    ("pass_map_tt", "every lane's swept pass map equal to the lane model's at tt"),
    ("pass_map_ss", "every lane's swept pass map equal to the lane model's at the slow-corner step"),
    ("fail_in_data_tt", "lane 5 stuck at 0 in DATA, reported within the bound and repaired"),
    ("dead_in_data", "lane 5 returns random bits in DATA, found by shadowing and repaired"),
    ("fail_in_data_shadow", "lane 5 stuck at 0 while the spare shadows lane 9, repaired"),
    ("fail_in_data_search", "lane 5 stuck at 0 during the spare's eye search, repaired"),
    ("fail_in_data_recentre", "lane 5 stuck at 0 while lane 7 is re-centred through the spare, repaired"),
    ("spare_stuck_in_shadow", "spare stuck at 0 while it shadows lane 9, failed and released"),
    ("fail_in_data_spare_used", "lane 5 stuck at 0 in DATA with the spare in use, LINK_FAIL naming it"),
    ("clock_stop_spare_used", "lane 5's lane clock stops in DATA with the spare in use, LINK_FAIL naming it"),
    ("prbs_payload", "host payload equal to lane 15's own PRBS7, no false failure"),
]


def summarise(records):
    failures = sum(record["verdict"] == "fail" for record in records)
    errors = [record for record in records if record["verdict"] not in ("pass", "fail")]
    figures = {"failures": failures, "cases": len(records) - len(errors)}
    clean = next((record for record in records if record["case"] == "clean_tt"), None)
    if clean and clean["verdict"] != "error" and "bringup_word_clocks" in clean.get("figures", {}):
        figures["bringup_word_clocks"] = int(clean["figures"]["bringup_word_clocks"])
    return figures, errors


def default_jobs(available=None):
    """half of the cores that this process may use, at most four, because signoff runs the
    bench beside its simulations and each case is one simulator"""
    available = available or len(os.sched_getaffinity(0))
    return max(1, min(4, available // 2))


def line(record, seconds):
    text = f"case {record['case']}: {record['verdict']} ({seconds:.0f} s)"
    if record.get("detail"):
        text += f": {record['detail']}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.bench")
    parser.add_argument("cases", nargs="*", help="cases to run, all when none is named")
    parser.add_argument("--workdir", help="work folder, default $SIGNOFF_DIR/logic or a new temporary one")
    parser.add_argument("--jobs", type=int, help="cases run side by side, default half of the cores, at most 4")
    options = parser.parse_args(argv)

    names = [name for name, _ in CASES]
    unknown = [name for name in options.cases if name not in names]
    if unknown:
        parser.error(f"unknown case {', '.join(unknown)}")
    chosen = options.cases or names
    if options.jobs is not None and options.jobs < 1:
        parser.error("--jobs must be at least 1")

    workdir = run.work_folder(options.workdir, "logic")
    print(f"work folder {workdir}")

    start = time.monotonic()
    try:
        image = run.build(workdir)
    except run.SimulatorError as error:
        print(f"build failed: {error}")
        return 2

    def timed(name):
        began = time.monotonic()
        return run.run_case(image, workdir, name), time.monotonic() - began

    records = []
    with ThreadPoolExecutor(options.jobs or default_jobs()) as pool:
        for record, seconds in pool.map(timed, chosen):
            records.append(record)
            print(line(record, seconds), flush=True)
            for note in record.get("notes", []):
                print(f"    {note}")

    figures, errors = summarise(records)
    print(f"bench time {time.monotonic() - start:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if errors:
        print(f"{len(errors)} case(s) decided nothing: {', '.join(record['case'] for record in errors)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
