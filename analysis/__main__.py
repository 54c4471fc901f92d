# ==========================================================================
# __main__.py: command line for spectrum and linearity
# ==========================================================================

import argparse
import sys

from . import AnalysisError, largest_error, linearity, read_codes, sine_linearity, spectrum


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m analysis")
    commands = parser.add_subparsers(dest="command", required=True)

    sine = commands.add_parser("spectrum", help="SNDR, SFDR and ENOB of a coherent sine")
    sine.add_argument("file")
    sine.add_argument("--bin", type=int, help="signal bin, else the largest non-DC bin")
    sine.add_argument("--points", type=int, help="record length the file must hold")

    ramp = commands.add_parser("linearity", help="DNL and INL of a ramp or sine histogram")
    ramp.add_argument("file")
    ramp.add_argument("--sine", action="store_true", help="the record is an overdriven sine")
    ramp.add_argument("--table", help="CSV of code, dnl, inl")

    compare = commands.add_parser("compare", help="largest code difference of two streams")
    compare.add_argument("file")
    compare.add_argument("reference")
    return parser.parse_args(argv)


def run(args):
    if args.command == "spectrum":
        result = spectrum(read_codes(args.file), args.bin, args.points)
        lines = [f"sndr_db = {result['sndr_db']:.3f}",
                 f"sfdr_db = {result['sfdr_db']:.3f}",
                 f"enob_bits = {result['enob_bits']:.3f}",
                 f"signal_bin = {result['signal_bin']}",
                 f"spur_bin = {result['spur_bin']}"]
        lines += [f"harmonic_{order}_bin = {found}"
                  for order, found in result["harmonic_bins"].items()]

    elif args.command == "linearity":
        measure = sine_linearity if args.sine else linearity
        result = measure(read_codes(args.file))
        if args.table:
            rows = ["code,dnl,inl"] + [f"{code},{dnl:.6f},{inl:.6f}" for code, dnl, inl
                                       in zip(result["codes"], result["dnl"], result["inl"])]
            try:
                with open(args.table, "w", encoding="ascii") as stream:
                    stream.write("\n".join(rows) + "\n")
            except OSError as error:
                raise AnalysisError(f"{args.table}: cannot be written ({error.strerror})") from None
        lines = [f"dnl_lsb = {result['dnl_lsb']:.4f}",
                 f"inl_lsb = {result['inl_lsb']:.4f}",
                 f"missing_codes = {result['missing_codes']}",
                 f"dnl_code = {result['dnl_code']}",
                 f"inl_code = {result['inl_code']}"]
        if args.sine:
            lines += [f"amplitude_lsb = {result['amplitude_lsb']:.4f}",
                      f"offset_lsb = {result['offset_lsb']:.4f}"]

    else:
        error = largest_error(read_codes(args.file), read_codes(args.reference))
        lines = [f"largest_error_codes = {error}"]

    # Figures are printed only once every step has succeeded.
    print("\n".join(lines))


def main(argv=None):
    args = parse(argv)
    try:
        run(args)
    except AnalysisError as error:
        print(f"analysis: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
