"""Half-speed mode: the lane at 600 Mb/s per pin, retrained at that rate (the specification's later work).

Half speed is every clock at half its frequency: the bench's quadrature clocks at 300 MHz, the serialiser's
4:2 stage at 150 MHz, the logic's clk300 and clk75 at 150 and 37.5 MHz, the DRAM's bits and strobe at
1.667 ns a UI. No circuit changes. The corner bench runs as it is (ospod.corner, the `lane` stage) with the
unit interval doubled where it is defined (ospod.lane.UI and TCK, and ospod.char.pulse's copies): the blocks
are measured at the corner, the model is built at 600 Mb/s, the logic trains on it (ZQ codes, Vref, delay)
and the transistor lane runs write and read on the codes it found, printing the lane's figures (errors and
bits compared, eyes, energy per bit) as at full speed.

    python -m ospod.halfspeed [--corner tt] [--out build/half-speed/tt]      (make half-speed)

By hand the blocks are the schematics of circuits/; with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_CORNER
set to a sign-off run's lane bench (its folder's header.spice and cells.spice: `make half-speed
FROM=build/signoff/ospod/spec/lane/tt`), they are that run's netlist, the drawn blocks' extractions with it, and
the corner is that header's.

At full speed half a UI is about 28 delay codes; at half speed it is about 53, past the delay-line
calibration's largest kept distance (N/2 = 32 codes), so the calibration flags itself failed and training
centres by the window rule alone (rtl/ospod_train.sv), as the logic bench's stuck-detector case does.
This is a run by hand (a longer sweep), not a sign-off bench; its results are recorded in the README.
"""

import argparse
import pathlib
import sys

from . import corner, lane, spice
from .char import pulse

FULL_UI_S = 1 / 1.2e9
HALF_UI_S = 2 * FULL_UI_S


def half_speed():
    """Set the unit interval to 1.667 ns in every module that holds it (the lane and the pulse benches)."""
    lane.UI, lane.TCK = HALF_UI_S, 2 * HALF_UI_S
    pulse.UI, pulse.TCK = lane.UI, lane.TCK


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner name (default $SIGNOFF_CORNER or tt)")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    out = pathlib.Path(args.out or spice.ROOT / "build" / "half-speed" / spice.corner_name())
    half_speed()
    print(f"# half-speed mode: UI {lane.UI * 1e12:.1f} ps, clock {1 / lane.TCK / 1e6:.0f} MHz", flush=True)
    return corner.stage("lane", out)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except corner.CornerError as error:
        print(f"half-speed: {error}", file=sys.stderr)
        sys.exit(1)
