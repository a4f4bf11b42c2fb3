# ==================================================================================================
# layout/tiq_array_fingers.py -- each unit's fingers as one extracted device
# ==================================================================================================
# The extracted TIQ array with each unit's fingers as one device, as drawn.
#   python3 layout/tiq_array_fingers.py build/extracted/tiq_array.spice build/tiq_array.extracted.spice
# Magic extracts every gate of a multi-finger unit as its own transistor. Fingers in parallel (same
# model, gate, bulk, length, finger width, source/drain pair) become one device with w summed and ng
# their count, as the schematic writes it; diffusion areas and perimeters are summed on each net.
# Wiring capacitors and all other lines are kept as they are.
import sys
from collections import defaultdict

src, dst = sys.argv[1], sys.argv[2]
out, groups = [], defaultdict(list)
for line in open(src):
    t = line.split()
    if t and t[0][:1] == "X" and len(t) >= 6 and t[5].startswith("sg13_"):
        d, gate, s, b, model = t[1:6]
        par = dict(kv.split("=", 1) for kv in t[6:])
        assert "ng" not in par and "m" not in par, f"unexpected multiplier: {line}"
        key = (model, gate, b, tuple(sorted((d, s))), par["l"], par["w"])
        if key not in groups:
            out.append(key)
        groups[key].append((d, s, par))
    else:
        out.append(line)


def num(v):
    scale = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15}
    return float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v)


n = 0
with open(dst, "w") as f:
    for item in out:
        if isinstance(item, str):
            f.write(item)
            continue
        model, gate, b, (na, nb), l, w = item
        fingers = groups[item]
        area, perim = defaultdict(float), defaultdict(float)
        for d, s, par in fingers:
            area[d] += num(par["ad"])
            perim[d] += num(par["pd"])
            area[s] += num(par["as"])
            perim[s] += num(par["ps"])
        wt = num(w) * len(fingers)
        f.write(f"X{n} {na} {gate} {nb} {b} {model} ad={area[na] * 1e12:.5g}p pd={perim[na] * 1e6:.5g}u "
                f"as={area[nb] * 1e12:.5g}p ps={perim[nb] * 1e6:.5g}u w={wt * 1e6:.5g}u l={l} "
                f"ng={len(fingers)} pre_layout=0\n")
        n += 1
print(f"{sum(len(v) for v in groups.values())} extracted transistors, {n} devices: {dst}")
