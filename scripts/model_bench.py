#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  --  Loop model SNDR from this corner's block simulations
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise                                            # noqa: E402
import model                                                   # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model SNDR at the signoff corner.")
    parser.add_argument("--mode", type=float, default=os.environ.get("SIGNOFF_MODE"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.mode is None or args.out is None:
        print("model_bench: give --mode and --out, or run from signoff", file=sys.stderr)
        return 1
    mode = int(round(args.mode))
    run_dir = Path(args.out)

    # block simulations, then the model on their parameters
    try:
        fitted = characterise.characterise(mode, run_dir / "blocks", loose=True)
    except (characterise.CharacteriseError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name in characterise.PARAM_NAMES:
        print(f"param_{name} = {fitted[name]:.7g}")
    print(f"int1_fit_rms = {fitted['int1_fit_rms']:.4g}")
    print(f"int2_fit_rms = {fitted['int2_fit_rms']:.4g}")
    params = run_dir / "blocks" / characterise.PARAMS_FILE
    # One seed here; make model-records runs the second that shows the
    # record's scatter.
    return model.main(["sndr", "--params", str(params), "--mode", str(mode),
                       "--out", str(run_dir / "model"), "--jobs", "1", "--seeds", "1"])


if __name__ == "__main__":
    sys.exit(main())
