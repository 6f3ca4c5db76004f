import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from tansel.errors import TanselError  # noqa: E402
from tansel.linearity import endpoint_fit, read_taps  # noqa: E402


def figures(outputs, nominal_span):
    fits = [endpoint_fit(taps) for taps in outputs]
    spans = [fit.span * 1e3 for fit in fits]
    return {"dnl_lsb": max(fit.worst_dnl for fit in fits),
            "inl_lsb": max(fit.worst_inl for fit in fits),
            "span_mv": max(spans, key=lambda span: abs(span - nominal_span))}


def main():
    parser = argparse.ArgumentParser(description="DNL, INL and span of a linearity run from its tap file")
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--outputs", type=int, default=2)
    parser.add_argument("--nominal-span-mv", type=float, required=True,
                        help="the span that span_mv is judged against; the output furthest from it is printed")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise TanselError("SIGNOFF_DIR is not set")
        outputs = read_taps(Path(folder) / "taps.txt", 2 ** arguments.bits)
        if len(outputs) != arguments.outputs:
            raise TanselError(f"the tap file holds {len(outputs)} outputs, {arguments.outputs} are expected")
        for name, value in figures(outputs, arguments.nominal_span_mv).items():
            print(f"{name} = {value:.6g}")
    except TanselError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
