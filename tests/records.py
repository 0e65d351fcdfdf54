def write(path, columns):
    """A record as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")
