"""Integrated output noise of each block, from the generators of an ngspice noise2 plot."""
import numpy as np

from ngspice import SimulationError
from rawfile import bare


def shares(totals, top="xrx"):
    """Output noise (V rms) of each block under the top instance, by root-sum-square of its generators.

    ngspice names a generator's total onoise_total.m.x1.m1 (MOS) or onoise_total_r.x1.r1 (resistor),
    and its parts m1.id, m1.1overf or r1_thermal; a part is skipped where its generator is there.
    The shares must add up, in power, to the total output noise within 5%.
    """
    totals = {bare(name): value for name, value in totals.items()}
    if "onoise_total" not in totals:
        raise SimulationError("no onoise_total among the vectors")
    devices = {name[len("onoise_total") + 1:]: float(value[0]) for name, value in totals.items()
               if name.startswith("onoise_total") and len(name) > len("onoise_total") + 1}
    if not devices:
        raise SimulationError("no noise generators among the vectors")
    blocks = {}
    for device, value in devices.items():
        if any(separator in device and device.rsplit(separator, 1)[0] in devices for separator in "._"):
            continue
        parts = device.split(".")
        block = "bench"
        if top in parts and parts.index(top) + 1 < len(parts):
            block = parts[parts.index(top) + 1].lstrip("x")
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    total = float(totals["onoise_total"][0]) ** 2
    if abs(sum(blocks.values()) - total) > 0.05 * total:
        raise SimulationError("block shares (%.3g V2) do not add up to the total (%.3g V2)"
                              % (sum(blocks.values()), total))
    return {block: np.sqrt(power) for block, power in blocks.items()}
