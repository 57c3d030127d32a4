# ============================================================================
# hold_bypass.py: copy of the bias netlist with the bypass pulse held on
# ============================================================================
"""The bias block's settle output is cut from its NOR and tied to vdd.

With settle high the TIAs' gate resistors stay bypassed, so the offset servo
settles within nanoseconds instead of microseconds. At DC no current flows
in the gate resistors, so the settled operating point is the receiver's own;
make mismatch uses the copy to read each sample's settled output offset in a
conversion record of a few hundred nanoseconds.

    hold_bypass.py IN OUT
"""
import re
import sys

SUBCKT = re.compile(r"^\*{0,2}\.subckt devmfrx_bias (.*)$", re.M)


def hold_bypass(text):
    header = SUBCKT.search(text)
    if not header or "settle" not in header.group(1).split():
        raise SystemExit("hold_bypass: no devmfrx_bias subcircuit with a settle port")
    lines = text.splitlines()
    start = text[:header.start()].count("\n")
    end = next((number for number in range(start, len(lines))
                if lines[number].lower().lstrip("*").startswith(".ends")), None)
    if end is None:
        raise SystemExit("hold_bypass: the devmfrx_bias subcircuit has no end")
    cut = 0
    for number in range(start + 1, end):
        words = lines[number].split()
        if words and words[0][0] in "XxMm" and "settle" in words:
            lines[number] = " ".join("settle_free" if word == "settle" else word
                                     for word in words)
            cut += 1
    if not cut:
        raise SystemExit("hold_bypass: no device drives settle")
    lines.insert(end, "Vhold settle vdd 0")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: hold_bypass.py IN OUT")
    with open(sys.argv[1]) as source:
        text = hold_bypass(source.read())
    with open(sys.argv[2], "w") as target:
        target.write(text)
