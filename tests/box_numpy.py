# ==============================================================================
# box_numpy.py             Box-method figures of a tc sweep, in numpy
# ==============================================================================
# usage: python3 tests/box_numpy.py HOT COLD
# Both halves start at 27 C, both of those rows count as points, and
# VREF(27 C) is their mean. A tie for an extreme goes to the colder point.

import sys

import numpy

hot_path, cold_path = sys.argv[1:]
hot = numpy.loadtxt(hot_path, skiprows=1, ndmin=2)
cold = numpy.loadtxt(cold_path, skiprows=1, ndmin=2)
if hot.shape[1] != 4 or cold.shape[1] != 4:
    sys.exit("expected four columns: temp-sweep vref va vb")

# Sweep from the cold end to the hot end
sweep = numpy.concatenate((cold[::-1], hot))
temps, vref = sweep[:, 0], sweep[:, 1]

nominal = (hot[0, 1] + cold[0, 1]) / 2.0
high, low = numpy.argmax(vref), numpy.argmin(vref)
tc_box = (vref[high] - vref[low]) / (nominal * (temps.max() - temps.min())) * 1e6

for name, value in (("vref_27c", nominal), ("tc_box_ppm", tc_box),
                    ("vmax", vref[high]), ("vmin", vref[low]),
                    ("temp_vmax", temps[high]), ("temp_vmin", temps[low])):
    print(f"{name} = {float(value)!r}")
