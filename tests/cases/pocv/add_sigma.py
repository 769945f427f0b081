"""python3 tests/cases/pocv/add_sigma.py SOURCE.lib tests/cases/pocv"""
import re
import sys

KINDS = {"cell_rise": 0.03, "cell_fall": 0.03, "rise_transition": 0.04, "fall_transition": 0.04}
LATE = 1.1
STEP = 1e-8
PAIRS = 5000

source, folder = sys.argv[1], sys.argv[2]
with open(source) as handle:
    lines = handle.read().split("\n")
if not lines[0].startswith("library ("):
    sys.exit(f"{source} does not begin with its library group")


def index(text):
    match = re.match(r'\s*(index_1|index_2) ?\("([^"]*)"\);$', text)
    if not match:
        sys.exit(f"unexpected index line: {text}")
    return match.group(1), match.group(2)


def table(body):
    indexes = {}
    for text in body[:2]:
        name, points = index(text)
        indexes[name] = points
    values = "".join(body[2:])
    rows = re.findall(r'"([^"]*)"', values)
    if not values.strip().startswith(("values (", "values(")) or not rows:
        sys.exit(f"unexpected values: {values}")
    return indexes["index_1"], indexes["index_2"], [[float(field) for field in row.split(",")] for row in rows]


def number(value):
    return f"{value:.8f}".rstrip("0").rstrip(".")


class Counter:
    pairs = 0


# Every pair of the library gets its own multiple of STEP, so no two values are equal, and
# late stands above early at every point.
def sigma(nominal, fraction, counter):
    if counter.pairs >= PAIRS:
        sys.exit(f"more than {PAIRS} sigma pairs, whose steps would reach the next 1e-4")
    base = max(round(abs(nominal) * fraction, 4), 1e-4)
    late_base = max(round(abs(nominal) * fraction * LATE, 4), base)
    early = base + STEP * 2 * counter.pairs
    late = late_base + STEP * (2 * counter.pairs + 1)
    counter.pairs += 1
    return round(early, 8), round(late, 8)


def write_group(indent, kind, template, index_1, index_2, rows, sigma_type):
    inner = indent + "    "
    text = [f'{indent}ocv_sigma_{kind} ("{template}") {{', f'{inner}sigma_type : "{sigma_type}";']
    text.append(f'{inner}index_1 ("{index_1}");')
    text.append(f'{inner}index_2 ("{index_2}");')
    quoted = [", ".join(number(value) for value in row) for row in rows]
    for position, row in enumerate(quoted):
        head = f"{inner}values (" if position == 0 else f"{inner}    "
        tail = ");" if position == len(quoted) - 1 else ", \\"
        text.append(f'{head}"{row}"{tail}')
    text.append(f"{indent}}}")
    return text


def build(change):
    counter = Counter()
    out = []
    cell = None
    related_pin = None
    position = 0
    while position < len(lines):
        text = lines[position]
        match = re.match(r'\s*cell \("([^"]+)"\) \{$', text)
        if match:
            cell = match.group(1)
        match = re.match(r'(\s*)timing \(\) \{$', text)
        if match:
            end = lines.index(f"{match.group(1)}}}", position)
            pins = [re.match(r'\s*related_pin : "([^"]+)";$', line) for line in lines[position:end]]
            related_pin = next(pin.group(1) for pin in pins if pin)
        match = re.match(r'(\s*)(cell_rise|cell_fall|rise_transition|fall_transition) \("([^"]+)"\) \{$', text)
        if not match:
            out.append(text)
            position += 1
            continue

        # Nominal, early and late tables
        indent, kind, template = match.groups()
        end = lines.index(f"{indent}}}", position)
        out.extend(lines[position:end + 1])
        index_1, index_2, rows = table([line.strip() for line in lines[position + 1:end]])
        position = end + 1
        fixed = change(cell, related_pin, kind)
        if fixed == "skip":
            continue
        early = [[0.0] * len(row) for row in rows]
        late = [[0.0] * len(row) for row in rows]
        for i, row in enumerate(rows):
            for j, value in enumerate(row):
                early[i][j], late[i][j] = fixed or sigma(value, KINDS[kind], counter)
        out.extend(write_group(indent, kind, template, index_1, index_2, early, "early"))
        out.extend(write_group(indent, kind, template, index_1, index_2, late, "late"))
    return out, counter.pairs


def header(what):
    return [
        "/* Hand-made test case for sta/pocv.tcl and sta/readback.tcl, written by",
        "   tests/cases/pocv/add_sigma.py from the sample library that invarro characterise wrote",
        f"   for cells/sample.toml. {what} */",
    ]


def write(name, what, text):
    with open(f"{folder}/{name}", "w") as handle:
        handle.write("\n".join(header(what) + text) + "\n")


def clear(value):
    return lambda cell, pin, kind: value if (cell, pin) == ("sky130_fd_sc_hd__dfrtp_4", "RESET_B") else None


good, pairs = build(lambda cell, pin, kind: None)
write("good.lib", "Every delay and transition table has made-up early and late ocv_sigma tables.", good)
write(
    "no_clear_sigma.lib",
    "Every delay and transition table but those of RESET_B to Q has made-up early and late\n   ocv_sigma tables.",
    build(clear("skip"))[0],
)
write(
    "no_inverter_slew_sigma.lib",
    "Every delay and transition table has made-up early and late ocv_sigma tables but the\n   inverter's transitions, which have none.",
    build(lambda cell, pin, kind: "skip" if cell == "sky130_fd_sc_hd__inv_1" and "transition" in kind else None)[0],
)

# The RESET_B to Q sigma just under and just over what six digits print
write(
    "tiny_clear_sigma.lib",
    "It is the good case with an early sigma of 0.4 fs and a late one of 0.45 fs on RESET_B to Q.",
    build(clear((4e-7, 4.5e-7)))[0],
)
write(
    "small_clear_sigma.lib",
    "It is the good case with an early sigma of 1.5 fs and a late one of 1.6 fs on RESET_B to Q.",
    build(clear((1.5e-6, 1.6e-6)))[0],
)
write("no_sigma.lib", "It has no ocv_sigma table, as the writer leaves it today.", lines)

# Cut in a sigma table
flop = next(n for n, text in enumerate(good) if re.match(r'\s*cell \("sky130_fd_sc_hd__dfrtp_4"\)', text))
cut = next(n for n in range(flop, len(good)) if "ocv_sigma_" in good[n]) + 3
write("truncated.lib", "It is the good case cut off inside the flip-flop's first sigma table.", good[:cut])
print(f"{pairs} sigma pairs")
