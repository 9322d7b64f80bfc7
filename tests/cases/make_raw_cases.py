# Writes the raw-file test cases in this folder.

from pathlib import Path

import numpy as np

TITLE = "written by tests/cases/make_raw_cases.py"

TRAN_NAMES = ["time", "v(xdut.xcore.vr)", "i(vprobe1)"]
TRAN_ROWS = [
    [0.0, 0.0, 0.0],
    [1e-6, 0.35, -12.5e-6],
    [2e-6, 0.41, -38e-6],
    [3e-6, 0.42, -40e-6],
]

OP_NAMES = ["v(vdd)", "i(vprobe1)"]
OP_ROWS = [[1.8, -40e-6]]

AC_NAMES = ["frequency", "v(out)", "i(vprobe1)"]
AC_ROWS = [
    [1e3, 1 - 0.5j, -2e-6 + 1e-6j],
    [1e4, 0.5 - 0.5j, -1e-6 + 0.25e-6j],
    [1e5, 0.1 - 0.3j, -0.5e-6 + 0.125e-6j],
]


def vector_type(name):
    if name in ("time", "frequency"):
        return name
    return "current" if name.startswith("i(") else "voltage"


def header(plotname, flags, names, points, count=None):
    lines = [
        f"Title: {TITLE}",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names) if count is None else count}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{vector_type(name)}" for index, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def binary(plotname, names, rows, flags="real"):
    dtype = "<c16" if flags == "complex" else "<f8"
    data = np.asarray(rows, dtype=dtype).tobytes()
    return (header(plotname, flags, names, len(rows)) + "Binary:\n").encode() + data


def ascii(plotname, names, rows):
    text = header(plotname, "real", names, len(rows)) + "Values:\n"
    for point, row in enumerate(rows):
        text += f" {point}\t{row[0]:.15e}\n"
        text += "".join(f"\t{value:.15e}\n" for value in row[1:])
        text += "\n"
    return text.encode()


def cases():
    tran = binary("Transient Analysis", TRAN_NAMES, TRAN_ROWS)
    tran_ascii = ascii("Transient Analysis", TRAN_NAMES, TRAN_ROWS)
    table_start = tran.index(b"\nVariables:\n")

    return {
        # readable
        "tran_binary.raw": tran,
        "tran_ascii.raw": tran_ascii,
        "ac_binary.raw": binary("AC Analysis", AC_NAMES, AC_ROWS, "complex"),
        "op_and_tran.raw": binary("Operating Point", OP_NAMES, OP_ROWS) + tran,

        # broken
        "tran_truncated.raw": tran[:-12],
        "header_cut.raw": tran[:table_start + 20],
        "garbled_count.raw": tran.replace(b"No. Variables: 3", b"No. Variables: three"),
        "garbled_table.raw": tran.replace(b"\t1\tv(xdut.xcore.vr)\tvoltage\n", b""),
        "zero_points.raw": (header("Transient Analysis", "real", TRAN_NAMES, 0)
                            + "Binary:\n").encode(),
        "trailing_garbage.raw": tran + b"\nstray text\n",
        "ascii_nan.raw": tran_ascii.replace(b"4.100000000000000e-01", b"nan"),
        "ascii_truncated.raw": tran_ascii[:tran_ascii.rindex(b"\t")],
    }


def main():
    folder = Path(__file__).resolve().parent
    for name, data in cases().items():
        (folder / name).write_bytes(data)


if __name__ == "__main__":
    main()
