def write(path, columns):
    """A record as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def two_pole(gain, pole1, pole2):
    return lambda f: gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def common_mode(gain, right_pole, pole):
    """a return ratio that is real and negative at low frequency, from a positive inner loop"""
    return lambda f: -gain / ((1 - 1j * f / right_pole) * (1 + 1j * f / pole))


def write_complex(path, frequencies, **vectors):
    lines = [" frequency " + " ".join(f"{name} {name}" for name in vectors)]
    for index, f in enumerate(frequencies):
        values = [vector[index] for vector in vectors.values()]
        lines.append(f" {f:.12e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values))
    path.write_text("\n".join(lines) + "\n")


def write_injections(path, prefix, level, frequencies, loop, ratio):
    """Voltage and current injection records of one loop break that give the loop gain loop(f)."""
    forward = [loop(f) * (1 + ratio) for f in frequencies]
    write_complex(path / f"{prefix}_tv_{level}.dat", frequencies, tv=[t + ratio for t in forward])
    write_complex(path / f"{prefix}_ti_{level}.dat", frequencies, ti=[(t + 1) / ratio for t in forward])


def write_hold_loop(path, order, cm_gains=(50.0, 35.0, 60.0)):
    frequencies = [10 * 10 ** (index / 20) for index in range(181)]
    for level, second_pole, cm_gain in zip(("0", "1", "-1"), order, cm_gains):
        gate = {10e6: 900, 30e6: 400, 60e6: 650}[second_pole]
        (path / f"hold_loop_op_{level}.dat").write_text(
            f" vdd state vout top_error r_hold_p r_hold_n code0 code1\n 1.8 1.8 {level} 0.002 {gate} {gate + 5} 0 0\n")
        write_injections(path, "hold_loop", level, frequencies, two_pole(3e4, 1e3, second_pole), 0.15)
        write_injections(path, "hold_loop_cm", level, frequencies, common_mode(cm_gain, 20e3, 3 * second_pole), 0.3)
    return frequencies
