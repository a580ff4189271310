"""Writer of ngspice wrdata files for the tests of the readers."""


def write_wrdata(path, names, columns):
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in zip(*columns):
        lines.append(" " + "".join(f"{value: .8e}  " for value in row))
    path.write_text("\n".join(lines) + "\n")
