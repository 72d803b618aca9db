import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# noise stage devices are copied from the ring by hand, so each must keep its original's sizes
COPIES = {
    "xnoise_ln": "xn1",
    "xnoise_lp": "xp1",
    "xnoise_hn1": "xna1",
    "xnoise_hn2": "xna2",
    "xnoise_hp1": "xpa1",
    "xnoise_hp2": "xpa2",
}
SIZES = ("w", "l", "ad", "as", "pd", "ps")


def devices(path):
    """Model and sizes of every transistor instance line of a netlist."""
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
                continue
            sizes = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
            found[fields[0].lower()] = (fields[5], {name: float(sizes[name]) for name in SIZES if name in sizes})
    return found


def test_noise_stages_copy_the_ring():
    ring = devices(os.path.join(ROOT, "circuits", "ring.sp"))
    noise = devices(os.path.join(ROOT, "benches", "include", "stage_noise.sp"))
    for copy, original in COPIES.items():
        assert copy in noise and original in ring
        assert noise[copy][0] == ring[original][0], copy
        assert noise[copy][1] == ring[original][1], copy
        assert set(noise[copy][1]) == set(SIZES), copy
