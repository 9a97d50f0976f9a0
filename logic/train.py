import argparse
import json
import sys
from pathlib import Path

from logic import model, run


class TrainError(RuntimeError):
    pass


def train(lane, workdir):
    """Bring rx_logic up on 17 copies of one lane and return the codes it chose."""
    lane = model.check_lane(lane)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "lane.json"
    path.write_text(json.dumps(lane, indent=1))

    try:
        image = run.build(workdir)
    except run.SimulatorError as error:
        raise TrainError(str(error)) from None
    record = run.run_case(image, workdir, "train", {"LOGIC_LANE": str(path)})
    if record["verdict"] == "error":
        raise TrainError(f"the training run decided nothing: {record['detail']}")
    figures = record.get("figures", {})
    if record["verdict"] != "pass" or figures.get("state") != "TRACK":
        raise TrainError(f"rx_logic did not reach TRACK: {record['detail'] or figures}")

    codes = figures["codes"]
    if len(codes) != model.LANES or not all(isinstance(code, int) and 0 <= code < model.CODES for code in codes):
        raise TrainError(f"codes read back garbled: {codes}")
    return {"code": codes[0], "codes": codes, "state": figures["state"],
            "bringup_word_clocks": int(figures["bringup_word_clocks"]),
            "passing": model.passing_codes(lane)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic.train")
    parser.add_argument("lane", help="lane description, JSON")
    parser.add_argument("--workdir", help="work folder, default $SIGNOFF_DIR/train or a new temporary one")
    options = parser.parse_args(argv)

    lane = json.loads(Path(options.lane).read_text())
    workdir = run.work_folder(options.workdir, "train")
    result = train(lane, workdir)
    print(f"codes {result['codes']}, state {result['state']}, model eye on lane 0 {result['passing']}")
    print(f"bringup_word_clocks = {result['bringup_word_clocks']}")
    print(f"code = {result['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
