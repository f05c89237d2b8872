"""Shared readers for the driver benches' wrdata files."""

import os
import sys

import numpy as np


class WaveError(Exception):
    pass


def run_dir():
    # Take the run folder from the sign-off command, else the current folder
    return os.environ.get("SIGNOFF_DIR", ".")


def read_columns(path, columns):
    # Read a wrdata file and check its shape
    if not os.path.isfile(path):
        raise WaveError("%s is missing" % path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveError("%s is not numeric: %s" % (path, error))
    if data.shape[0] < 3 or data.shape[1] != columns:
        raise WaveError("%s has shape %s, expected %d columns and at least 3 rows"
                        % (path, data.shape, columns))
    if not np.all(np.isfinite(data)):
        raise WaveError("%s holds non-finite values" % path)
    return data


def main_guard(function):
    # Print the error and exit non-zero so the run is void
    try:
        function()
    except WaveError as error:
        print("error: %s" % error, file=sys.stderr)
        sys.exit(1)
