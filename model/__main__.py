import argparse
import sys

from . import ber, integrator, noise
from .params import ModelError, load


def run_agree(args):
    params = load(args.params)
    symbols = integrator.read_record(args.record)
    time, vid = integrator.read_wave(args.wave)
    rows, worst = integrator.agreement(params, symbols, time, vid)
    print(f"# corner {params.corner}, {params.netlist}, V_demod at the end of the windows")
    for index, row in enumerate(rows, start=1):
        print(f"# symbol {index}: sent {row['sent']}, model {row['model_v'] * 1e3:.3f} mV, "
              f"transistors {row['transistors_v'] * 1e3:.3f} mV, error {row['error_pct']:.3f} %")
    print(f"agree_pct = {worst:.3f}")


def run_ber(args):
    params = load(args.params)
    parts = noise.circuit_noise(params)
    result = ber.ber_loss(params, bits=args.bits, seed=args.seed, circuit_sigma_v=parts["sigma_v"])
    if args.out:
        write_curve(args.out, result)

    print("# noise: estimate from .noise (ngspice has no periodic noise analysis), sigma of V_demod")
    print(f"# noise: ota {parts['ota_v2'] ** 0.5 * 1e6:.1f} uV, switches {parts['switch_v2'] ** 0.5 * 1e6:.1f} uV, "
          f"comparator {parts['comparator_v2'] ** 0.5 * 1e6:.1f} uV, total {parts['sigma_v'] * 1e6:.1f} uV")
    print(f"# corner {params.corner}, {params.netlist}, P = {result['dof']}, {args.bits} bits a point, "
          f"seed {args.seed}, circuit noise estimate included")
    print(f"ebn0_ideal_db = {result['ebn0_ideal_db']:.3f}")
    print(f"ebn0_model_db = {result['ebn0_model_db']:.3f}")
    print(f"ber_loss_db = {result['ber_loss_db']:.3f}")
    if args.offset_limit_mv is None:
        return
    part = ber.at_offset(params, args.offset_limit_mv * 1e-3)
    limit = ber.ber_loss(part, bits=args.bits, seed=args.seed, offsets_db=ber.LIMIT_SWEEP_DB,
                         circuit_sigma_v=parts["sigma_v"])
    if args.out_limit:
        write_curve(args.out_limit, limit)
    print(f"# offset limit: {args.offset_limit_mv:g} mV, X = {part.x_v * 1e3:.3f} mV")
    print(f"ber_loss_limit_db = {limit['ber_loss_db']:.3f}")


def write_curve(path, result):
    try:
        with open(path, "w") as f:
            f.write("ebn0_db,ber_model,ber_ideal\n")
            for point in zip(result["ebn0_db"], result["ber_model"], result["ber_ideal"]):
                f.write("{:.3f},{:.6g},{:.6g}\n".format(*point))
    except OSError as err:
        raise ModelError(f"cannot write {path}: {err.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model")
    commands = parser.add_subparsers(dest="command", required=True)

    agree = commands.add_parser("agree", help="model against a transistor run, worst relative error")
    agree.add_argument("--params", required=True)
    agree.add_argument("--record", required=True)
    agree.add_argument("--wave", required=True)
    agree.set_defaults(run=run_agree)

    curve = commands.add_parser("ber", help="Eb/N0 loss against the ideal energy detector at 1e-3")
    curve.add_argument("--params", required=True)
    curve.add_argument("--bits", type=int, default=100_000)
    curve.add_argument("--seed", type=int, default=1)
    curve.add_argument("--out")
    curve.add_argument("--offset-limit-mv", type=float,
                       help="also the loss of the same part with its decision offset at this limit")
    curve.add_argument("--out-limit", help="that part's curve")
    curve.set_defaults(run=run_ber)

    args = parser.parse_args(argv)
    if args.command == "ber" and args.out_limit and args.offset_limit_mv is None:
        parser.error("--out-limit needs --offset-limit-mv")
    try:
        args.run(args)
    except ModelError as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
