import argparse
import sys

from .lookup import DEVICES, PROCESSES, TableError, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gmid", description="Size a transistor by gm/ID.")
    parser.add_argument("device", choices=DEVICES)
    parser.add_argument("gm_id", type=float, help="target gm/ID in 1/V")
    parser.add_argument("id", type=float, help="drain current in A")
    parser.add_argument("--l", type=float, dest="l_um", help="channel length in um (tabulated)")
    parser.add_argument("--gm-ro", type=float, dest="min_gm_ro", help="least intrinsic gain; picks the shortest L")
    parser.add_argument("--process", choices=PROCESSES, default=None,
                        help="one corner; default prints tt, ss and ff")
    args = parser.parse_args(argv)

    try:
        for process in [args.process] if args.process else PROCESSES:
            point = load(args.device, process).size(args.gm_id, args.id, args.l_um, args.min_gm_ro)
            print(f"{process}: W={point.w_um:g} L={point.l_um:g} VGS={point.vgs:.3f} "
                  f"gm={point.gm * 1e6:.3g}uS fT={point.ft_hz / 1e6:.3g}MHz gm*ro={point.gm_ro:.1f}")
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
