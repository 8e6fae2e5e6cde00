import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_SAMPLES = 5


class ExtractionError(Exception):
    pass


class DataFileError(ExtractionError):
    pass


class ColumnError(ExtractionError):
    pass


class ArgumentError(ExtractionError):
    pass


class MeasurementError(ExtractionError):
    pass


def text_of(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DataFileError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DataFileError(f"{path}: cannot read: {error}") from None


def read(path):
    path = Path(path)
    text = text_of(path)

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise DataFileError(f"{path}: empty file")

    # ngspice repeats the scale name before every vector unless wr_singlescale is set
    names = lines[0][1]
    if _is_number(names[0]):
        raise DataFileError(f"{path}: no header line of vector names (set wr_vecnames)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DataFileError(
            f"{path}: column {', '.join(repeated)} appears more than once (set wr_singlescale)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise DataFileError(
                f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataFileError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None

    if len(rows) < MIN_SAMPLES:
        raise DataFileError(f"{path}: {len(rows)} samples, at least {MIN_SAMPLES} needed")

    values = np.array(rows)
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        row, column = bad[0]
        raise DataFileError(f"{path}:{lines[row + 1][0]}: {names[column]} is not finite")

    return {name: values[:, index] for index, name in enumerate(names)}


def load(path, *names):
    table = read(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise ColumnError(
            f"{path}: no column {', '.join(missing)} (found {', '.join(table)})")

    # a time column must increase strictly, or interpolation picks wrong samples
    if "time" in names:
        steps = np.diff(table["time"])
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 1
            raise DataFileError(f"{path}: time does not increase at sample {row}")

    return [table[name] for name in names]


def check_inside(time, instants, label):
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise MeasurementError(
                f"{label} {instant:g} s lies outside the data, {time[0]:g} s to {time[-1]:g} s")


def number(text, label):
    if text is None or not text.strip():
        raise ArgumentError(f"{label} is required")
    try:
        value = float(text)
    except ValueError:
        raise ArgumentError(f"{label}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ArgumentError(f"{label}: '{text}' is not finite")
    return value


def numbers(text, label):
    if text is None or not text.strip():
        raise ArgumentError(f"{label} is required")
    return [number(part, label) for part in text.split(",")]


def emit(figures, stream=None):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream or sys.stdout)


def source(argument, default_name):
    if argument:
        return Path(argument)
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise ArgumentError(f"no file given and SIGNOFF_DIR is not set (looking for {default_name})")
    return Path(directory) / default_name


def main(module, default_name, measure, options=(), argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m bafsett.{module}")
    parser.add_argument("file", nargs="?", help=f"waveform file (default $SIGNOFF_DIR/{default_name})")
    for option, text in options:
        parser.add_argument(option, help=text)
    arguments = parser.parse_args(argv)

    try:
        path = source(arguments.file, default_name)
        emit(measure(path, arguments))
    except ExtractionError as error:
        print(f"bafsett.{module}: error: {error}", file=sys.stderr)
        return 1
    return 0


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
