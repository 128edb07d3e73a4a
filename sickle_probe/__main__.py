import argparse
import sys
from pathlib import Path

from . import library, reconstruct
from .blocks import BLOCKS
from .geometry import LayoutError
from .magic import MagicError, write_views


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sickle-probe")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("layout", help="draw cells and write .mag and .gds with Magic")
    build.add_argument("cells", nargs="*", help="default: every cell of the library and every block")
    build.add_argument("--build", default="build", type=Path)
    commands.add_parser("cells", help="list the library's cells and blocks")
    probe = commands.add_parser("reconstruct", help="the probed node's voltage from a test-pin decay")
    probe.add_argument("decay", type=Path, help="tester's CSV: time and test-pin voltage, units in the header")
    for kind, pin in reconstruct.MONITOR_PINS.items():
        probe.add_argument(f"--{pin.lower().replace('_', '-')}", dest=kind, type=Path,
                           required=kind in reconstruct.NEEDED,
                           help=f"{pin} sweep: voltage and current, units in the header")
    probe.add_argument("--m1p-decay", type=Path,
                       help="for the pass gate: the decay with C high, through M1p (needs --mon-pl); the "
                            "positional decay is then the one with C low")
    probe.add_argument("--vin", type=float, required=True, help="VIN during the measurement, V")
    probe.add_argument("--pin-pf", type=float, required=True, help="the test pin's own capacitance, pF")
    probe.add_argument("--cex-pf", type=float, default=100.0, help="the tester's capacitor, pF")
    probe.add_argument("--model", choices=["table", "square"], default="table")
    probe.add_argument("--margin-mv", type=float, default=100.0, help="M1 saturation margin, mV")
    probe.add_argument("--blank-us", type=float, default=0.0,
                       help="samples this soon after P rises are not used, us")
    probe.add_argument("--out", type=Path, help="CSV of every sample with its path voltages")
    probe.add_argument("--plot", type=Path, help="PNG of the decay with the used window marked")
    args = parser.parse_args(argv)

    if args.command == "cells":
        print("\n".join([*library.CELLS, *BLOCKS]))
        return 0
    if args.command == "reconstruct":
        return reconstruct_command(args)

    try:
        for name in args.cells or [*library.CELLS, *BLOCKS]:
            layout = BLOCKS[name](name) if name in BLOCKS else library.draw(name)
            targets = write_views(layout, args.build)
            print(f"{name}: {targets['.gds']}")
    except (KeyError, LayoutError, MagicError) as error:
        print(f"sickle-probe: {error}", file=sys.stderr)
        return 1
    return 0


def reconstruct_command(args):
    try:
        if args.vin <= 0 or args.cex_pf <= 0 or args.pin_pf < 0:
            raise reconstruct.ReconstructionError("VIN and Cex must be positive, the pin capacitance not negative")
        decay = reconstruct.read_decay(args.decay)
        monitors = reconstruct.read_monitors({kind: getattr(args, kind) for kind in reconstruct.MONITOR_PINS})
        models = reconstruct.fit_models(monitors, args.vin)
        cex_f = (args.cex_pf + args.pin_pf) * 1e-12
        branch = "M1"
        if args.m1p_decay:
            if models.low is None:
                raise reconstruct.ReconstructionError("the M1p decay needs the MON_PL sweep (--mon-pl)")
            result, branch = reconstruct.pass_gate_node(decay, reconstruct.read_decay(args.m1p_decay), models,
                                                        cex_f, model=args.model, margin_v=args.margin_mv * 1e-3,
                                                        blank_s=args.blank_us * 1e-6)
        else:
            result = reconstruct.reconstruct(decay, models, cex_f, model=args.model, margin_v=args.margin_mv * 1e-3,
                                             blank_s=args.blank_us * 1e-6)
    except reconstruct.ReconstructionError as error:
        print(f"sickle-probe reconstruct: {error}", file=sys.stderr)
        return 1

    # nothing is written until the reconstruction has succeeded
    if args.out:
        reconstruct.write_result(result, args.out)
    if args.plot:
        reconstruct.plot_result(result, args.plot)
    first, last = result.window_s
    print(f"Cex {args.cex_pf:g} pF + test pin {args.pin_pf:g} pF")
    print(f"M1 saturation margin {args.margin_mv:g} mV, model {args.model}")
    print(f"samples used {len(result.used)} of {len(result.samples)}, {first * 1e6:.4f} to {last * 1e6:.4f} us")
    print(f"node {result.node_v:.5f} V through {branch} (spread {result.spread_v * 1e3:.2f} mV over the samples used)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
