"""Whole-or-nothing, deterministic output: a file is written under a temporary name in its folder and
renamed only when complete, and a GDS carries no time stamps and no PCell context."""

import os
import tempfile

import klayout.db as db


def _check_folder(path, param):
    folder = os.path.dirname(os.path.abspath(path)) or "."
    if not os.path.isdir(folder):
        try:
            os.makedirs(folder, exist_ok=True)
        except OSError as err:
            raise OSError(f"{param}: cannot make folder {folder}: {err.strerror}") from err
    if not os.access(folder, os.W_OK):
        raise OSError(f"{param}: folder {folder} is not writable")
    return folder


def _atomic(path, param, write):
    folder = _check_folder(path, param)
    try:
        fd, tmp = tempfile.mkstemp(prefix=".clump-", suffix=os.path.splitext(path)[1], dir=folder)
    except OSError as err:
        raise OSError(f"{param}: cannot write in {folder}: {err.strerror}") from err
    os.close(fd)
    try:
        write(tmp)
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def write_gds(layout, path, param="-o"):
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.write_context_info = False
    _atomic(path, param, lambda tmp: layout.write(tmp, opts))


def write_text(text, path, param="-o"):
    def w(tmp):
        with open(tmp, "w") as f:
            f.write(text)
    _atomic(path, param, w)


def check_writable(path, param="-o"):
    """Fail before any work when the output can't be written: a file is made and removed in its folder."""
    _atomic(path + ".probe", param, lambda tmp: None)
    os.unlink(path + ".probe")


GDS_HEADER = b"\x00\x06\x00\x02"


class ReadError(ValueError):
    """A file that is not a readable GDS."""


def read_gds(path):
    """A new layout with the GDS at path; ReadError for a missing file, another format or a cut-short one."""
    if not os.path.isfile(path):
        raise ReadError(f"{path}: no such file")
    with open(path, "rb") as f:
        head = f.read(4)
    if head != GDS_HEADER:
        raise ReadError(f"{path}: not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise ReadError(f"{path}: cannot read it: {str(err).splitlines()[0]}") from err
    return layout
