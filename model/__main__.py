"""Model figures at one corner from a parameter file, as name = number lines."""
import argparse
import sys
import time

from . import pa, replay
from .params import ParameterError, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description=__doc__)
    parser.add_argument("params", help="parameter file (JSON) written by the block runs")
    parser.add_argument("--symbols", type=int, default=replay.SYMBOLS, help="OFDM symbols a frame")
    parser.add_argument("--seed-check", action="store_true",
                        help="also print EVM on a second seed and the difference")
    args = parser.parse_args(argv)

    try:
        p = load(args.params)
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    start = time.perf_counter()
    calibration = pa.calibration(p)
    code = calibration["code"]
    print(f"model_code = {code}")
    print(f"model_code_mean = {calibration['code_mean']:.3f}")
    print(f"model_step_db = {calibration['step_db']:.4f}")
    print(f"model_step_mean_db = {calibration['step_mean_db']:.4f}")
    print(f"model_step_worst_db = {calibration['step_worst_db']:.4f}")

    figures = replay.figures(p, symbols=args.symbols, code=code)
    for name in ("evm_ideal_table_pct", "evm_no_pd_pct", "evm_no_lead_pct"):
        print(f"{name} = {figures[name]:.4f}")

    # one LSB either side through the same table; no transistor run corrects the model here
    points = {c: replay.Replay(p, c, args.symbols, table_code=code).point()
              for c in replay.neighbour_codes(p, code)}
    print(f"evm_lsb_pct = {replay.worst(points)[1]['evm_pct']:.4f}")
    if args.seed_check:
        first, second, spread = replay.seed_spread_pct(p, symbols=args.symbols, code=code)
        print(f"evm_seed2_pct = {second:.4f}")
        print(f"evm_seed_spread_pct = {spread:.4f}")
    print(f"model_seconds = {time.perf_counter() - start:.2f}", file=sys.stderr)

    if figures["pavg_evm5_ideal_table_dbm"] is None:
        print(f"model: no drive from {replay.DRIVE_LOW_DB} to {replay.DRIVE_HIGH_DB} dB gives EVM "
              f"under {replay.EVM_LIMIT_PCT} %, so pavg_evm5_ideal_table_dbm has no value",
              file=sys.stderr)
        return 1
    print(f"pavg_evm5_ideal_table_dbm = {figures['pavg_evm5_ideal_table_dbm']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
