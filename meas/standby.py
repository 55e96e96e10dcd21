# ----------------------------------------------------------------------------
# standby.py    storage-node check of the standby bench
# ----------------------------------------------------------------------------

import re

from meas.waveform import MeasurementError, main_guard, read_ascii_raw, run_folder

CELLS = 256
# a node within this share of VDD/2 from VDD/2 counts as unsettled
GUARD = 0.2


def storage_margin(vectors):
    """Least distance of any storage node from VDD/2 at the last point, as a share of VDD/2."""
    supply = vectors.get("v(vdd)")
    if supply is None:
        raise MeasurementError("no supply vector")
    vdd = supply[-1]
    if vdd <= 0.2:
        raise MeasurementError("the supply is not up")
    nodes = [name for name in vectors if re.fullmatch(r"v\(xdut\.xarray\.qb?_\d+_\d+\)", name)]
    if len(nodes) != 2 * CELLS:
        raise MeasurementError(f"{len(nodes)} storage nodes saved, expected {2 * CELLS}")
    return min(abs(vectors[name][-1] - vdd / 2) for name in nodes) / (vdd / 2)


def main():
    margin = storage_margin(read_ascii_raw(run_folder() / "standby.raw"))
    print(f"storage_margin_pct = {100 * margin:.2f}")
    if margin < GUARD:
        raise MeasurementError(f"a storage node lies {100 * margin:.1f} % of VDD/2 from VDD/2")


if __name__ == "__main__":
    main_guard(main)
