# ----------------------------------------------------------------------------
# stage_fits.py    each output fitted alone, and the derivative error split
# ----------------------------------------------------------------------------

import sys

import numpy as np

from awagm import measure

print(f"{'file':<44} {'error':>6} {'shift':>6} {'fits':>6} {'S2/S1':>8} {'A2/A1':>8} {'dI0 uA':>7}")
for path in sys.argv[1:]:
    data = np.loadtxt(path, skiprows=1)
    current, vout1, vout2 = data[:, 0] * 1e6, data[:, 1], data[:, 2]
    first, second = measure.fit_sigmoid(current, vout1), measure.fit_sigmoid(current, vout2)

    # the bench's figure, then two ideal differences under the same measure
    error = measure.derivative_error(first, current, vout1 - vout2)
    shifted = (measure.logistic(current, first.offset, first.swing, first.gain, first.midpoint)
               - measure.logistic(current, first.offset, first.swing, first.gain, second.midpoint))
    fitted = (measure.logistic(current, first.offset, first.swing, first.gain, first.midpoint)
              - measure.logistic(current, second.offset, second.swing, second.gain, second.midpoint))
    print(f"{path[-44:]:<44} {error:6.2f} {measure.derivative_error(first, current, shifted):6.2f} "
          f"{measure.derivative_error(first, current, fitted):6.2f} "
          f"{100 * (second.swing / first.swing - 1):+7.3f}% {100 * (second.gain / first.gain - 1):+7.2f}% "
          f"{second.midpoint - first.midpoint:7.4f}")
