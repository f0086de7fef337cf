#!/usr/bin/env python3
"""Run one conversion of sukdecade at the typical corner and print its result.

Usage: python3 scripts/conv.py [IIN]   (default 6.3u; SPICE suffixes allowed)

The current must be a number from 20 nA to 2 mA, as the specification's input
range; anything else is refused before a simulation starts. The conversion is
benches/conv.sp, run by `signoff sim` at the corner tt.
"""
import re
import subprocess
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
IMIN, IMAX = 20e-9, 2e-3
RANGES = ["R0 (12.5 ohm)", "R1 (125 ohm)", "R2 (1.25 kohm)", "R3 (12.5 kohm)",
          "R4 (125 kohm)"]


def parse_current(text):
    """Value in amperes of a SPICE-style number such as 6.3u, 2e-3 or 630n."""
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)[aA]?\s*", text)
    if not m:
        raise ValueError(f"IIN={text!r} is not a number (examples: 6.3u, 630n, 2m, 1e-5)")
    value = float(m.group(1)) * SUFFIX[m.group(2)]
    if not IMIN * (1 - 1e-9) <= value <= IMAX * (1 + 1e-9):
        raise ValueError(f"IIN={text} is {value:.3g} A, outside the input range "
                         "20 nA to 2 mA")
    return value


def main(argv):
    text = argv[1] if len(argv) > 1 else "6.3u"
    try:
        parse_current(text)
    except ValueError as err:
        print(f"conv: {err}", file=sys.stderr)
        return 2
    cmd = ["signoff", "sim", "signoff/sukdecade.toml", "conv", "--corner", "tt",
           "--at", f"iin={text.strip()}", "--samples", "0"]
    print("running:", " ".join(cmd), flush=True)
    proc = subprocess.run(cmd, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    figures = {}
    first = out.splitlines()[0] if out else ""
    for name, value in re.findall(r"\b([a-z_0-9]+)=(-?[0-9.eE+-]+)(?=[,\s]|$)", first):
        figures[name] = float(value)
    need = ("range", "vout_v", "decisions", "vin_max_mv", "code_ok")
    if proc.returncode != 0 or any(k not in figures for k in need):
        print(out)
        print("conv: the conversion did not give all its figures", file=sys.stderr)
        return 1
    k = int(round(figures["range"]))
    print(f"IIN       {text}")
    print(f"code      {1 << k:05b}  ({RANGES[k]})" if 0 <= k < 5 else "code      none")
    print(f"VOUT      {figures['vout_v']:.4f} V  (read at DONE falling)")
    print(f"decisions {int(round(figures['decisions']))}")
    print(f"max v(iin) {figures['vin_max_mv']:.2f} mV")
    print(f"code as expected: {'yes' if figures['code_ok'] > 0.5 else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
