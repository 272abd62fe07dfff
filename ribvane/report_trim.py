"""make trim: the tester procedure on a number of mismatch seeds at typical.

Runs the `trim` command bench through the project's sign-off tool (`signoff sim ... trim --corner tt
--samples N`), then prints, for each seed, the code that the procedure recorded and the offset
left at the trim conditions (27 C, 1.8 V). A seed whose run printed no code or offset is reported
as a failure and the command exits non-zero.
"""

import argparse
import pathlib
import re
import subprocess
import sys

FIGURE = re.compile(r"^\s*(code|vos_uv|vos_trim_uv)\s*=\s*(\S+)\s*$", re.M)


def read_run(log):
    """{name: value} of the figures that one run of the trim bench printed; raises if one is missing."""
    found = {name: value for name, value in FIGURE.findall(log.read_text(errors="replace"))}
    missing = [name for name in ("code", "vos_trim_uv") if name not in found]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)} printed")
    return int(found["code"]), float(found["vos_trim_uv"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", default="signoff/ribvane.toml")
    parser.add_argument("--seeds", type=int, default=20)
    args = parser.parse_args(argv)
    if args.seeds < 2:
        parser.error("--seeds takes 2 or more (the sign-off tool draws at least two samples)")
    done = subprocess.run(["signoff", "sim", args.config, "trim", "--corner", "tt", "--samples", str(args.seeds)],
                          capture_output=True, text=True)
    print(done.stdout, end="")
    runs = sorted(pathlib.Path("build/signoff").glob("*.sim.trim/spec/trim/tt*sample*/command.log"),
                  key=lambda path: int(re.search(r"sample_(\d+)", str(path))[1]))
    if len(runs) != args.seeds:
        print(f"expected {args.seeds} runs of the trim bench, found {len(runs)}", file=sys.stderr)
        return 1
    print(f"{'sample':>8} {'code':>6} {'signed':>7} {'offset left at 27 C, 1.8 V (uV)':>33}")
    failed = 0
    for log in runs:
        sample = re.search(r"sample_(\d+)", str(log))[1]
        try:
            code, left = read_run(log)
        except ValueError as error:
            print(f"{sample:>8} failed: {error}")
            failed += 1
            continue
        signed = ("+" if code & 0b100000 else "-") + str(code & 0b11111)
        print(f"{sample:>8} {code:06b} {signed:>7} {left:>33.1f}")
    return 1 if failed or done.returncode else 0


if __name__ == "__main__":
    sys.exit(main())
