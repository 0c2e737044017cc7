#!/usr/bin/env python3
"""Decision figures from the case table that benches/decision.sp wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

COLUMNS = ["case", "vh", "ve", "vh_held", "vh_second", "vdac_low", "vdac_high", "gate_plus", "gate_minus", "t_up", "t_dn"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = measure.read_table(folder / "decision_cases.txt", COLUMNS)
    if len(rows) != 36:
        raise SystemExit(f"{len(rows)} decision cases instead of 36")
    for r in rows:
        print(f"case {int(r['case'])}: VH {r['vh_held']:.4f} V, E at {r['ve'] * vdd:.4f} V, gates "
              f"{r['gate_plus']:.4f} and {r['gate_minus']:.4f} V, up {r['t_up']:.3f} ns, dn {r['t_dn']:.3f} ns")
    for name, value in measure.decision_figures(rows, vdd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
