"""Writes ngspice-style ASCII raw files for the tests."""


def write_raw(path, columns, plotname="DC transfer characteristic"):
    names = list(columns)
    points = len(columns[names[0]])
    lines = [
        "Title: test case",
        "Date: none",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{columns[name][point]:.15e}")
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
