# ==================================================================================================
#  stim.py
#  Stimulus pieces shared by the cell benches
# ==================================================================================================


def pwl(values, step, edge, vdd_name="vdd", t0=0.0):
    """PWL source of a 0/1 level sequence, one level a step from t0, each change a ramp of edge seconds."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = t0 + k * step
            pts.append((t, values[k - 1]))
            pts.append((t + edge, values[k]))
    text = " ".join(f"{t:.6g} {'{' + vdd_name + '}' if v else '0'}" for t, v in pts)
    return f"pwl({text})"


def net(port):
    """Bench node of a cell port, p_<port> apart from the supplies (vdd and 0, in any case)."""
    if port.upper() == "VDD":
        return "vdd"
    if port.upper() == "VSS":
        return "0"
    return "p_" + port.lower()
