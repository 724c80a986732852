# ------------------------------------------------------------------------------
# __main__.py                model commands
# ------------------------------------------------------------------------------

import sys

from model import frontend


def levels(_arguments):
    down, zero, up = frontend.selftest_levels(frontend.NOMINAL)
    print(f"vout_down_v = {down:.6f}")
    print(f"vout_zero_v = {zero:.6f}")
    print(f"vout_up_v = {up:.6f}")
    return 0


COMMANDS = {"levels": levels}


def main(argv):
    if len(argv) < 2 or argv[1] not in COMMANDS:
        print(f"usage: python3 -m model {{{'|'.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    return COMMANDS[argv[1]](argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
