"""Writes benches/rx_dc.sp, which lists every npn13G2 of the receiver.

Run `python3 benches/make_rx_dc.py` after adding or moving an HBT; a unit test
fails while the committed deck differs from what this writes.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "rx_dc.sp")

# the bench's instance of arlet_rx and its nets, by the macro's port order
BENCH_NETS = {"TX": "tx", "ANT": "ant", "OUTP": "outp", "OUTN": "outn", "PD": "pd",
              "IREF": "iref", "VDD": "vdd", "VDD12": "vdd12", "VSS": "0"}
BENCH_NETS.update({f"B{bit}": f"b{bit}" for bit in range(8)})


def subcircuits(path):
    """Subcircuit name to (ports, instance lines), continuation lines joined."""
    cells = {}
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        ports = [token for token in match.group(2).split() if "=" not in token]
        lines = [line.split("$")[0].split() for line in match.group(3).splitlines()]
        cells[match.group(1)] = (ports, [line for line in lines if line and line[0][0] in "Xx"])
    return cells


def instance_nodes(line):
    """Nodes and subcircuit name of an instance line."""
    words = [word for word in line[1:] if "=" not in word]
    return words[:-1], words[-1]


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def hbts(cells, cell, net_of, path):
    """Every npn13G2 below cell: (probe name, collector net, base net, emitter net)."""
    found = []
    ports, lines = cells[cell]
    for line in lines:
        nodes, name = instance_nodes(line)
        instance = line[0].lower()
        here = f"{path}.{instance}"
        if name == "npn13G2":
            collector, base, emitter, _ = (net_of(node) for node in nodes)
            found.append((here, collector, base, emitter))
        elif name in cells:
            inner_ports = cells[name][0]
            mapping = dict(zip(inner_ports, (net_of(node) for node in nodes)))
            found += hbts(cells, name, lambda node, m=mapping, h=here:
                          m.get(node, f"{h[1:]}.{node.lower()}" if node != "0" else "0"), here)
    return found


def main():
    cells = {}
    for name in ("lna", "buffer", "bias", "balance_core", "passives", "arlet_rx"):
        cells.update(subcircuits(os.path.join(ROOT, "spice", f"{name}.spice")))
    top_ports = cells["arlet_rx"][0]
    mapping = {port: BENCH_NETS[port] for port in top_ports}
    devices = hbts(cells, "arlet_rx", lambda node: mapping.get(node, f"xdut.{node.lower()}"), ".xdut")

    lines = ["arlet-duplex rx_dc: every HBT's Vce and current and the output common mode when biased,"
             " and the HBTs' terminals in power-down",
             "* Written by benches/make_rx_dc.py from the cells in spice/.",
             "* The sign-off row sets VDD to 2.625 V and runs -20 C and 85 C.",
             ".param selft=1 code=135 pd_start=0 pd_end={vdd12} pd_delay=2n",
             ".param ant_ac=0 ant_amplitude=0 ant_frequency={carrier} second_amplitude=0 second_frequency={carrier}",
             ".param tx_ac=0 tx_amplitude=0 tx_frequency={carrier}",
             ".include benches/sources.spice",
             "Xdut tx ant outp outn b0 b1 b2 b3 b4 b5 b6 b7 pd iref vdd vdd12 0 arlet_rx",
             "", ".control",
             "* charge tolerance as in rx_pd.sp, for the RF switches' internal charge",
             "option method=gear chgtol=3e-14", "",
             "* biased: PD is low at the operating point", "op",
             f"let vce = vector({len(devices)})"]
    for index, (probe, collector, _, emitter) in enumerate(devices):
        label = probe[len(".xdut.xrx."):].replace("xamplifier.", "").replace(".", "_")
        device = f"@q{probe}.qnpn13g2"
        lines += [f"let this = {voltage(collector)} - {voltage(emitter)}",
                  f"let vce[{index}] = this",
                  f"let current = {device}[ic] * 1e3",
                  f'echo "vce_{label}_v = $&this"',
                  f'echo "ic_{label}_ma = $&current"']
    lines += ["let worst = vecmax(vce)", 'echo "vce_max_v = $&worst"', "",
              "* output common-mode level, which the mixer input takes DC coupled",
              "let out_cm = (v(outp) + v(outn)) / 2",
              'echo "out_cm_v = $&out_cm"', "",
              "* power-down: a transient, because a failed operating point would hide as one",
              "tran 100p 100n",
              f"let vce_pd = vector({len(devices)})",
              f"let vbc_pd = vector({len(devices)})"]
    for index, (_, collector, base, emitter) in enumerate(devices):
        lines += [f"let this = {voltage(collector)} - {voltage(emitter)}",
                  "meas tran this_end find this at=99n",
                  f"let vce_pd[{index}] = this_end",
                  f"let this = {voltage(collector)} - {voltage(base)}",
                  "meas tran this_end find this at=99n",
                  f"let vbc_pd[{index}] = this_end"]
    nodes = sorted({node for device in devices for node in device[1:] if node != "0"})
    lines += ["", "* every net on an HBT terminal, VSS aside", f"let node_pd = vector({len(nodes)})"]
    for index, node in enumerate(nodes):
        lines += [f"meas tran this_end find v({node}) at=99n", f"let node_pd[{index}] = this_end"]
    lines += ["",
              "* A time past the run's end leaves a meas with its last value, so the",
              "* figures are printed only when the transient reached its end.",
              "let run_end = time[length(time) - 1]",
              "if run_end ge 100n",
              "  let worst = vecmax(vce_pd)",
              '  echo "vce_pd_max_v = $&worst"',
              "  let worst = vecmax(vbc_pd)",
              '  echo "vbc_pd_max_v = $&worst"',
              "  let lowest = vecmin(node_pd)",
              '  echo "hbt_node_pd_min_v = $&lowest"',
              "else",
              '  echo "error: the power-down transient stopped at $&run_end s"',
              "end", ".endc", ".end", ""]
    text = "\n".join(lines)

    if len(sys.argv) > 1 and sys.argv[1] == "--print":
        sys.stdout.write(text)
    else:
        with open(DECK, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
