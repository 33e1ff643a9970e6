"""Stimulus and deck pieces shared by the cell benches."""


def pwl(values, step, edge, vdd_name="vdd", t0=0.0):
    """A PWL source's values for a level sequence: values[k] (0 or 1) holds from t0 + k*step, each change a
    straight ramp of `edge` seconds that starts at the step's start. Levels are {vdd} or 0."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = t0 + k * step
            pts.append((t, values[k - 1]))
            pts.append((t + edge, values[k]))
    text = " ".join(f"{t:.6g} {'{' + vdd_name + '}' if v else '0'}" for t, v in pts)
    return f"pwl({text})"


def net(port):
    """The bench's node for a cell port: the supplies by name in any case (VDD to the supply source, VSS to
    ground), every other port as p_<port>, a name space of its own apart from the bench's other nodes."""
    if port.upper() == "VDD":
        return "vdd"
    if port.upper() == "VSS":
        return "0"
    return "p_" + port.lower()
