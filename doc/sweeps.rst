.. ------------------------------------------------------------------
.. sweeps.rst   model blocker and intercept sweeps (generated)
.. ------------------------------------------------------------------

.. Written by tools/sweeps.py (make sweeps). Do not edit by hand.

=========================
1. Model blocker sweeps
=========================

The figures below come from the chain model in the narrow mode, run by commit ee9a71e, ``signoff sim signoff/binquad.toml model --corner C --samples 0 -j 1`` at each corner (make sweeps).
Each corner's model is fitted from its own block benches, the OTA extracted
and the rest schematic. The tones sit at 1.0 and 1.2 MHz, sized for 0.3 V
peak each at the output, and the blocker at 20 MHz.

1.1 Blocker level
=================

The level at which the first stage reaches its output range (its 1 MHz gain
1 dB compressed) beside the full-scale tones is given first for each corner.
Rows past that level are marked with an asterisk, and the model does not
hold there.

.. list-table::
   :header-rows: 1

   * - corner
     - first stage clip (dBVp)
   * - typ
     - -8.4
   * - slow_cold
     - -8.5
   * - fast_hot
     - -8.7

The tones' change and the in-band IM3 against the blocker's level are below.

.. list-table::
   :header-rows: 1

   * - blocker (dBVp)
     - typ tone change (dB)
     - typ IM3 (dBc)
     - slow_cold tone change (dB)
     - slow_cold IM3 (dBc)
     - fast_hot tone change (dB)
     - fast_hot IM3 (dBc)
   * - -30
     - 0.001
     - -73.7
     - 0.005
     - -72.4
     - -0.002
     - -67.2
   * - -29
     - 0.001
     - -73.7
     - 0.006
     - -72.4
     - -0.002
     - -67.2
   * - -28
     - 0.001
     - -73.7
     - 0.008
     - -72.4
     - -0.003
     - -67.1
   * - -27
     - 0.001
     - -73.7
     - 0.010
     - -72.5
     - -0.003
     - -67.0
   * - -26
     - 0.002
     - -73.6
     - 0.012
     - -72.5
     - -0.004
     - -66.9
   * - -25
     - 0.002
     - -73.6
     - 0.016
     - -72.6
     - -0.005
     - -66.8
   * - -24
     - 0.003
     - -73.5
     - 0.020
     - -72.6
     - -0.006
     - -66.6
   * - -23
     - 0.003
     - -73.4
     - 0.025
     - -72.7
     - -0.008
     - -66.4
   * - -22
     - 0.004
     - -73.3
     - 0.031
     - -72.8
     - -0.010
     - -66.1
   * - -21
     - 0.005
     - -73.1
     - 0.039
     - -72.9
     - -0.013
     - -65.8
   * - -20
     - 0.006
     - -72.8
     - 0.049
     - -73.0
     - -0.016
     - -65.4
   * - -19
     - 0.008
     - -72.5
     - 0.062
     - -73.0
     - -0.020
     - -64.9
   * - -18
     - 0.010
     - -72.0
     - 0.078
     - -73.0
     - -0.025
     - -64.2
   * - -17
     - 0.012
     - -71.3
     - 0.098
     - -72.9
     - -0.032
     - -63.5
   * - -16
     - 0.016
     - -70.4
     - 0.123
     - -72.6
     - -0.040
     - -62.6
   * - -15
     - 0.020
     - -69.3
     - 0.155
     - -72.0
     - -0.051
     - -61.5
   * - -14
     - 0.025
     - -68.1
     - 0.194
     - -71.0
     - -0.064
     - -60.3
   * - -13
     - 0.031
     - -66.4
     - 0.244
     - -69.7
     - -0.081
     - -58.9
   * - -12
     - 0.039
     - -64.6
     - 0.306
     - -67.8
     - -0.102
     - -57.2
   * - -11
     - 0.049
     - -62.7
     - 0.384
     - -65.3
     - -0.128
     - -55.5
   * - -10
     - 0.062
     - -60.8
     - 0.480
     - -62.9
     - -0.162
     - -53.7
   * - -9
     - 0.078
     - -58.8
     - 0.600
     - -60.6
     - -0.204
     - -51.8
   * - -8
     - 0.098 *
     - -56.9 *
     - 0.749 *
     - -58.3 *
     - -0.257 *
     - -49.9 *
   * - -7
     - 0.123 *
     - -54.9 *
     - 0.933 *
     - -56.0 *
     - -0.325 *
     - -48.0 *
   * - -6
     - 0.155 *
     - -53.0 *
     - 1.158 *
     - -53.7 *
     - -0.411 *
     - -46.0 *
   * - -5
     - 0.195 *
     - -51.1 *
     - 1.434 *
     - -51.4 *
     - -0.520 *
     - -44.0 *

1.2 Out-of-band intercept
=========================

The two tones lie at f1 and 2 f1 - 2 MHz, -30 dBVp each, so the product
falls at 2 MHz, and the intercept is referred to the input. The level at
which the first stage clips with both tones at equal level is given beside
it. The Gm cell's cubic is the one measured at 20 and 38 MHz, so away from
those tones only the transfer of the chain follows the frequency.

.. list-table::
   :header-rows: 1

   * - f1 (MHz)
     - typ IIP3 (dBVp)
     - typ clip (dBVp)
     - slow_cold IIP3 (dBVp)
     - slow_cold clip (dBVp)
     - fast_hot IIP3 (dBVp)
     - fast_hot clip (dBVp)
   * - 12
     - 14.2
     - -11.4
     - 5.9
     - -10.8
     - 8.8
     - -12.2
   * - 14
     - 14.2
     - -10.1
     - 5.9
     - -9.5
     - 8.9
     - -10.9
   * - 16
     - 14.2
     - -9.0
     - 5.9
     - -8.3
     - 8.9
     - -9.8
   * - 18
     - 14.2
     - -7.9
     - 5.9
     - -7.3
     - 8.9
     - -8.8
   * - 20
     - 14.2
     - -7.0
     - 5.9
     - -6.4
     - 8.9
     - -7.9
   * - 22
     - 14.2
     - -6.2
     - 5.9
     - -5.5
     - 8.9
     - -7.1
   * - 24
     - 14.2
     - -5.4
     - 5.9
     - -4.7
     - 8.9
     - -6.3
   * - 26
     - 14.2
     - -4.7
     - 5.9
     - -4.0
     - 8.9
     - -5.6
   * - 28
     - 14.2
     - -4.0
     - 5.9
     - -3.3
     - 8.9
     - -5.0
   * - 30
     - 14.2
     - -3.4
     - 5.9
     - -2.7
     - 8.9
     - -4.4
   * - 32
     - 14.2
     - -2.8
     - 5.9
     - -2.1
     - 8.9
     - -3.8
   * - 34
     - 14.2
     - -2.3
     - 5.9
     - -1.5
     - 8.9
     - -3.3
   * - 36
     - 14.2
     - -1.7
     - 5.9
     - -1.0
     - 8.9
     - -2.7
   * - 38
     - 14.2
     - -1.2
     - 5.9
     - -0.4
     - 8.9
     - -2.3
   * - 40
     - 14.2
     - -0.8
     - 5.9
     - 0.0
     - 8.9
     - -1.8
