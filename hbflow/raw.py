"""Strict reader of ngspice binary raw files.

A raw file holds one or more plots. Each plot is a text header (Title, Date, Plotname, Flags,
No. Variables, No. Points, Variables:, then one line per variable), the line "Binary:", and
No. Points records of No. Variables doubles (real plots) or complex pairs of doubles (complex
plots), little-endian. Anything else is an error: a truncated or inconsistent file is never read
as a shorter waveform.
"""

import sys

import numpy as np


class RawError(ValueError):
    """The file is not a whole, consistent ngspice binary raw file."""


class Plot:
    """One analysis: its name, flags and vectors (numpy arrays keyed by lower-case name)."""

    def __init__(self, name, flags, names, kinds, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.kinds = kinds
        self.vectors = {key.lower(): data[:, index] for index, key in enumerate(names)}

    def __getitem__(self, key):
        try:
            return self.vectors[key.lower()]
        except KeyError:
            raise RawError(f"plot '{self.name}' has no vector {key!r}; it has {', '.join(self.names)}") from None

    def __contains__(self, key):
        return key.lower() in self.vectors

    @property
    def scale(self):
        """The first vector: time, frequency or the swept value."""
        return self.vectors[self.names[0].lower()]


def _header_line(blob, at, path):
    end = blob.find(b"\n", at)
    if end < 0:
        raise RawError(f"{path}: the header ends before 'Binary:' (truncated file)")
    return blob[at:end].decode("ascii", errors="strict"), end + 1


def _field(line, key, path):
    if not line.startswith(key + ":"):
        raise RawError(f"{path}: expected '{key}:' in the header, found {line[:60]!r}")
    return line[len(key) + 1:].strip()


def read(path):
    """All plots of the raw file at path, in order. Raises RawError on any defect."""
    try:
        with open(path, "rb") as stream:
            blob = stream.read()
    except OSError as error:
        raise RawError(f"{path}: cannot be read: {error}") from None
    if not blob:
        raise RawError(f"{path}: the file is empty")
    plots, at = [], 0
    while at < len(blob):
        try:
            plot, at = _read_plot(blob, at, path)
        except UnicodeDecodeError:
            raise RawError(f"{path}: the header at byte {at} is not text; not an ngspice binary raw file") from None
        plots.append(plot)
    return plots


def _read_plot(blob, at, path):
    """One plot from byte at: its header fields up to 'Variables:', the variable lines, 'Binary:', the data."""
    fields = {}
    line, at = _header_line(blob, at, path)
    fields["Title"] = _field(line, "Title", path)
    while True:
        line, at = _header_line(blob, at, path)
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon or key not in ("Date", "Command", "Option", "Plotname", "Flags", "No. Variables", "No. Points"):
            raise RawError(f"{path}: unexpected header line {line[:60]!r}")
        fields[key] = value.strip()
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawError(f"{path}: the header has no '{key}:' line")
    flags = fields["Flags"].split()
    if not flags or flags[0] not in ("real", "complex") or any(flag not in ("real", "complex", "padded", "unpadded") for flag in flags):
        raise RawError(f"{path}: flags {fields['Flags']!r} are not those of a real or complex plot")
    if "unpadded" in flags:
        raise RawError(f"{path}: an unpadded plot has vectors of unequal length; this reader takes padded plots only")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except ValueError:
        raise RawError(f"{path}: the variable or point count is not a whole number") from None
    if count < 1 or points < 0:
        raise RawError(f"{path}: {count} variables and {points} points make no plot")
    names, kinds = [], []
    for index in range(count):
        line, at = _header_line(blob, at, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawError(f"{path}: variable line {index} reads {line!r}")
        names.append(words[1])
        kinds.append(words[2])
    line, at = _header_line(blob, at, path)
    if line.strip() != "Binary:":
        raise RawError(f"{path}: expected 'Binary:' after {count} variables, found {line[:60]!r} (is it an ASCII raw file?)")
    width = 16 if flags[0] == "complex" else 8
    size = points * count * width
    if at + size > len(blob):
        whole = (len(blob) - at) // (count * width)
        raise RawError(f"{path}: plot '{fields['Plotname']}' is truncated: {points} points announced, "
                       f"{whole} whole points present ({len(blob) - at} of {size} bytes)")
    values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=at)
    if flags[0] == "complex":
        values = values.view("<c16")
    data = values.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: plot '{fields['Plotname']}' holds values that are not finite")
    return Plot(fields["Plotname"], flags, names, kinds, data), at + size


def write(path, plotname, names, kinds, data, title="hbflow", flags="real"):
    """Write one plot as ngspice does (used by the test-case generator). data: points x variables."""
    data = np.asarray(data, dtype=complex if flags == "complex" else float)
    header = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {plotname}", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    header += ["Binary:", ""]
    with open(path, "wb") as stream:
        stream.write("\n".join(header).encode("ascii"))
        stream.write(data.astype("<c16" if flags == "complex" else "<f8").tobytes())


def main(argv):
    for path in argv:
        for plot in read(path):
            print(f"{path}: {plot.name}, {len(plot.scale)} points: {', '.join(plot.names)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RawError as error:
        sys.exit(f"error: {error}")
