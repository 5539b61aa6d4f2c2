"""Writes the seeded random channel cases (case_XX.json) next to this file.

Run once by hand (python tests/cases/router/make_cases.py); the JSON files are committed. Each case is a
row of 2-4 slices with pins on Metal3 columns and 3-8 nets, some of them differential pairs whose
true/complement pins sit in adjacent columns, some leaving the block at a channel edge."""
import json
import random
from pathlib import Path

HERE = Path(__file__).parent


def make_case(seed: int) -> dict:
    rng = random.Random(seed)
    slices, columns_used = [], []
    for s in range(rng.randint(2, 4)):
        width_quanta = rng.randint(5, 9)
        slices.append({"name": f"s{s}", "width_quanta": width_quanta, "pins": []})
        columns_used.append(set())
    nets, pairs = [], []
    n_nets = rng.randint(3, 8)
    k = 0
    for _attempt in range(200):
        if len(nets) >= n_nets:
            break
        is_pair = rng.random() < 0.45 and len(nets) + 2 <= n_nets + 1
        fanout = rng.choice([2, 2, 2, 3])
        ends = rng.sample(range(len(slices)), k=min(fanout, len(slices)))
        names = [f"n{k}", f"n{k}b"] if is_pair else [f"n{k}"]
        k += 1
        chosen = {}
        for si in ends:
            cols = [c for c in range(1, 2 * slices[si]["width_quanta"] - 2)
                    if all(c + d not in columns_used[si] for d in (-1, 0, 1, 2))]
            if cols:
                chosen[si] = rng.choice(cols)
        if len(chosen) < len(ends):
            continue
        members = {name: [] for name in names}
        for si, c in chosen.items():
            for j, name in enumerate(names):
                pin = f"P{len(slices[si]['pins'])}"
                slices[si]["pins"].append({"name": pin, "column": c + j})
                columns_used[si].add(c + j)
                members[name].append(f"{slices[si]['name']}.{pin}")
        exit_side = rng.choice([None, None, "left", "right"])
        for name in names:
            nets.append({"name": name, "pins": members[name], "exit": exit_side})
        if is_pair:
            pairs.append(names)
    return {"seed": seed, "slices": slices, "nets": nets, "pairs": pairs}


def case_files() -> dict[str, str]:
    """File name -> text of every case, as committed (tests/test_router_cases.py compares the two)."""
    return {f"case_{i:02d}.json": json.dumps(make_case(1000 + i), indent=1) + "\n" for i in range(20)}


if __name__ == "__main__":
    for name, text in case_files().items():
        (HERE / name).write_text(text)
