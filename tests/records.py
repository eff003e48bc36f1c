# ----------------------------------------------------------------------------
# records.py  Synthetic records in ngspice wrdata layout
# ----------------------------------------------------------------------------

import numpy as np


def write_wrdata(path, columns):
    """Write ``columns`` (name -> array) as ngspice's wrdata does."""
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<19}" for name in columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())),
                   fmt="% .12e ", delimiter="")


# Bad inputs in tests/cases, with the words each refusal must contain
#   garbled_line.dat    a letter O in place of a digit in one field
#   cut_line.dat        the last line stops after two fields
#   missing_column.dat  no v(outn) column
#   truncated.dat       a clean record far shorter than settle + window
#   nonuniform.dat      one grid point missing
#   nan_value.dat       a nan in v(outp)
#   absent.dat          no such file
BAD_INPUTS = [
    ("truncated.dat", "truncated record"),
    ("garbled_line.dat", "is not a number"),
    ("cut_line.dat", "fields where the header names"),
    ("missing_column.dat", "no column named v(outn)"),
    ("nonuniform.dat", "must be uniform"),
    ("nan_value.dat", "NaN or inf"),
    ("absent.dat", "no such file"),
]


def assert_refused(done, prog, message):
    """A refused record: non-zero exit, no figure, the reason on stderr."""
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr
    assert done.stderr.startswith(f"{prog}: error: ")
