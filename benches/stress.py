# ==============================================================================
# stress.py  -  ptat shift from the drawn core's diffusion stress
# ==============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tsense import cosim, measure, stress  # noqa: E402


# ------------------------------------------------------------------------------
# Best code at 35 C, then ptat there
# ------------------------------------------------------------------------------

# the whole circuit at 35 C with the host still, saving out and ptat
HEAD = f"""
{cosim.STILL_HOST}
cload out 0 1p
xdut vdd 0 en trim5 trim4 trim3 trim2 trim1 trim0 cal_en out vref cmp ts_top
.control
set num_threads=1
save v(out) v(xdut.ptat)
"""

# out rises with the code, so the search keeps a bit while out stays below
# vref, and the best code is the last code below vref or the next one up
SEARCH = HEAD + f"""set picked = 0
foreach bit 32 16 8 4 2 1
  let try = $picked + $bit
  set try = "$&try"
  alter vcode dc = $try
  op
  let low = v(out) lt {measure.VREF_35C}
  if low
    set picked = $try
  end
end
alter vcode dc = $picked
op
let below = abs(v(out) - {measure.VREF_35C})
set below = "$&below"
set best = $picked
let next = $picked + 1
set next = "$&next"
if $picked < {measure.CODES - 1}
  alter vcode dc = $next
  op
  let nearer = abs(v(out) - {measure.VREF_35C}) lt $below
  if nearer
    set best = $next
  end
end
alter vcode dc = $best
op
echo "best_code = $best"
echo "ptat_v = $&v(xdut.ptat)"
.endc
"""


def ptat_deck(code):
    return HEAD + f"""alter vcode dc = {code}
op
echo "ptat_v = $&v(xdut.ptat)"
.endc
"""


def kit_models(header):
    """The kit's FET model file that the sign-off header includes."""
    found = re.findall(r"^\.include\s+\"?(\S*models_fet\.spice)\"?", Path(header).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} models_fet.spice includes in {header}")
    return found[0]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    text = netlist.read_text()
    if "sa=" not in text:
        raise ValueError(f"{netlist} carries no sa or sb, so no stress is simulated")
    reference = folder / "reference_cells.spice"
    reference.write_text(stress.at_reference(text, stress.kit_bins(kit_models(os.environ["SIGNOFF_HEADER"]))))

    found = cosim.measured(cosim.run(folder, "stress", "drawn", SEARCH))
    if "best_code" not in found or "ptat_v" not in found:
        raise RuntimeError("the drawn netlist's run printed no best_code or ptat_v")
    code = round(found["best_code"])
    at_reference = cosim.measured(cosim.run(folder, "stress", "reference", ptat_deck(code), netlist=reference))
    if "ptat_v" not in at_reference:
        raise RuntimeError("the reference run printed no ptat_v")

    shift = found["ptat_v"] - at_reference["ptat_v"]
    print(f"best_code = {code}")
    print(f"ptat_mv = {found['ptat_v'] * 1e3:.6g}")
    print(f"ptat_reference_mv = {at_reference['ptat_v'] * 1e3:.6g}")
    print(f"ptat_shift_mv = {shift * 1e3:.6g}")
    print(f"stress_shift_mv = {abs(shift) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
