"""Recorded table cases for tests."""

from pathlib import Path

import scipy.io

from artrim import tables

SLICE = Path(__file__).resolve().parent / "cases" / "tables" / "pfet_01v8_tt_slice.mat"


def read_struct(path=SLICE, name="pfet_01v8"):
    record = scipy.io.loadmat(path, squeeze_me=True)[name]
    return {field: record[field][()] for field in record.dtype.names}


def rewritten(folder, change, name=SLICE.name):
    """Copy of the recorded slice with its fields changed in place."""
    struct = read_struct()
    change(struct)
    return tables.write_mat(Path(folder) / name, "pfet_01v8", struct, "a changed copy of the recorded slice")
