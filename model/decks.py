# ==============================================================================
# decks.py : instance lines and sweeps typed out for the decks
# ==============================================================================


def snm_pairs(count):
    """Instances of the half-cell pair and the nodes of their two curves."""
    lines = [f"xp{k} bin vdd vvss pair" for k in range(count)]
    nodes = []
    for k in range(count):
        nodes += [f"v(xp{k}.xfqb.q)", f"v(xp{k}.xfq.qb)"]
    return lines, nodes


def snm_control(vdd, supplies, nodes, step=0.01):
    """One DC sweep of the forced nodes at each cell supply, 50 mV past both rails."""
    lines = [".control", "save " + " ".join(nodes)]
    for k, supply in enumerate(supplies):
        vvss = vdd - supply
        lines += [f"alter vbias dc = {vvss:.6f}",
                  f"dc vsweep {vvss - 0.05:.6f} {vdd + 0.05:.6f} {step}",
                  f"wrdata snm_{k}.txt " + " ".join(nodes)]
    lines += ["rusage all > rusage_butterflies.txt", ".endc"]
    return "\n".join(lines)


def storage_sources(prefix, states, vdd):
    """Sources that hold each cell's Q and QB at its stored bit."""
    lines = []
    for row, bit in enumerate(states):
        high, low = (vdd, 0) if bit else (0, vdd)
        lines += [f"vq{row} {prefix}.xb{row}.q 0 {high}", f"vqb{row} {prefix}.xb{row}.qb 0 {low}"]
    return "\n".join(lines)
