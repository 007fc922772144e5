#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py  --  Long model records at one corner and mode
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import characterise                                            # noqa: E402
import model                                                   # noqa: E402
import spectrum                                                # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC transfer and long spectrum of the model.")
    parser.add_argument("--mode", type=float, default=os.environ.get("SIGNOFF_MODE"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.mode is None or args.out is None:
        print("model_records: give --mode and --out, or run from signoff", file=sys.stderr)
        return 1
    mode = int(round(args.mode))
    run_dir = Path(args.out)

    try:
        characterise.characterise(mode, run_dir / "blocks", loose=True)
        params_path = run_dir / "blocks" / characterise.PARAMS_FILE
        params = model.read_params(params_path)

        # long spectra of two seeds, the first kept for the plots
        first = spectrum.mode_sndr(model.sine_bits(params, mode, run_dir / "spectrum"), mode)
        second = spectrum.mode_sndr(model.sine_bits(params, mode, run_dir / "spectrum", seed=2),
                                    mode)
        print(f"sndr_long_db = {first:.3f}")
        print(f"sndr_seed2_db = {second:.3f}")
        print(f"seed_spread_db = {abs(first - second):.3f}")
    except (characterise.CharacteriseError, model.ModelError, spectrum.SpectrumError,
            ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    # DC transfer over 41 levels, through sinc3 and as long-run means
    return model.main(["linearity", "--params", str(params_path), "--mode", str(mode),
                       "--out", str(run_dir / "linearity"), "--jobs", "1"])


if __name__ == "__main__":
    sys.exit(main())
