# =============================================================================
# merge_fingers.py    Varactor fingers of an extracted netlist merged by m
# =============================================================================

import sys
from pathlib import Path

VARACTORS = {"sky130_fd_pr__cap_var_lvt", "sky130_fd_pr__cap_var_hvt"}


class NetlistError(Exception):
    pass


def statements(lines):
    """Groups the lines into statements, each with its continuation lines."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def varactor(group):
    """Returns nets, model, sizes and m of a kit varactor, or None for any other statement."""
    words = " ".join(line.lstrip("+") for line in group).split()
    if not words or words[0][0] not in "xX":
        return None
    models = [index for index, word in enumerate(words) if word.lower() in VARACTORS]
    if not models:
        return None
    text = " ".join(words)
    if models[0] != 4:
        raise NetlistError(f"varactor without three nets: {text}")

    params = {}
    for word in words[5:]:
        name, equals, value = word.partition("=")
        if not equals or not value:
            raise NetlistError(f"varactor parameter not read: {text}")
        params[name.lower()] = value
    if "w" not in params or "l" not in params:
        raise NetlistError(f"varactor without w and l: {text}")
    try:
        count = int(params.pop("m", "1"))
        float(params["w"])
        float(params["l"])
    except ValueError as error:
        raise NetlistError(f"varactor size not read: {text}") from error
    if count < 1:
        raise NetlistError(f"varactor with m below 1: {text}")
    return (tuple(words[1:4]), words[4], tuple(params.items())), count


def number(value):
    try:
        return float(value)
    except ValueError:
        return value


def alike(instance):
    nets, model, sizes = instance
    return nets, model.lower(), tuple(sorted((key, number(value)) for key, value in sizes))


def merge(text):
    """Returns the netlist with each set of varactors that share nets, w and l as one instance."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")

    groups = statements(lines)
    found = [varactor(group) for group in groups]
    counts = {}
    for item in found:
        if item:
            key, count = alike(item[0]), item[1]
            counts[key] = counts.get(key, 0) + count

    merged = []
    for group, item in zip(groups, found):
        if not item:
            merged.extend(group)
        elif alike(item[0]) in counts:
            nets, model, sizes = item[0]
            name = group[0].split()[0]
            params = " ".join(f"{key}={value}" for key, value in sizes)
            merged.append(f"{name} {' '.join(nets)} {model} {params} m={counts.pop(alike(item[0]))}")
    return "\n".join(merged) + "\n"


def main(source, target):
    try:
        text = Path(source).read_text()
        result = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    Path(target).write_text(result)
    before = sum(1 for group in statements(text.splitlines()) if varactor(group))
    after = sum(1 for group in statements(result.splitlines()) if varactor(group))
    print(f"merge_fingers: {before} varactor instances into {after} in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
