.. ------------------------------------------------------------------
.. sweeps.rst   model blocker and intercept sweeps (generated)
.. ------------------------------------------------------------------

.. Written by tools/sweeps.py (make sweeps). Do not edit by hand.

=========================
1. Model blocker sweeps
=========================

The figures below come from the chain model in the narrow mode, run by commit a869290, ``signoff sim signoff/binquad.toml model --corner C --samples 0 -j 1`` at each corner (make sweeps).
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
     - 0.000
     - -73.3
     - 0.004
     - -72.3
     - -0.002
     - -67.1
   * - -29
     - 0.000
     - -73.2
     - 0.006
     - -72.4
     - -0.002
     - -67.0
   * - -28
     - 0.000
     - -73.0
     - 0.007
     - -72.4
     - -0.003
     - -66.8
   * - -27
     - 0.000
     - -72.8
     - 0.009
     - -72.4
     - -0.003
     - -66.7
   * - -26
     - 0.001
     - -72.5
     - 0.011
     - -72.4
     - -0.004
     - -66.5
   * - -25
     - 0.001
     - -72.2
     - 0.014
     - -72.5
     - -0.005
     - -66.3
   * - -24
     - 0.001
     - -71.7
     - 0.018
     - -72.5
     - -0.007
     - -66.0
   * - -23
     - 0.001
     - -71.2
     - 0.023
     - -72.6
     - -0.008
     - -65.7
   * - -22
     - 0.001
     - -70.5
     - 0.028
     - -72.6
     - -0.011
     - -65.2
   * - -21
     - 0.002
     - -69.6
     - 0.036
     - -72.7
     - -0.013
     - -64.7
   * - -20
     - 0.002
     - -68.6
     - 0.045
     - -72.8
     - -0.017
     - -64.1
   * - -19
     - 0.003
     - -67.4
     - 0.057
     - -72.8
     - -0.021
     - -63.4
   * - -18
     - 0.003
     - -66.1
     - 0.071
     - -72.9
     - -0.026
     - -62.5
   * - -17
     - 0.004
     - -64.7
     - 0.089
     - -72.8
     - -0.033
     - -61.6
   * - -16
     - 0.005
     - -63.1
     - 0.112
     - -72.7
     - -0.042
     - -60.4
   * - -15
     - 0.006
     - -61.5
     - 0.141
     - -72.3
     - -0.053
     - -59.2
   * - -14
     - 0.008
     - -59.7
     - 0.177
     - -71.7
     - -0.067
     - -57.9
   * - -13
     - 0.010
     - -57.9
     - 0.222
     - -70.7
     - -0.084
     - -56.4
   * - -12
     - 0.013
     - -56.1
     - 0.279
     - -69.0
     - -0.106
     - -54.9
   * - -11
     - 0.016
     - -54.1
     - 0.349
     - -66.5
     - -0.133
     - -53.2
   * - -10
     - 0.020
     - -52.1
     - 0.437
     - -64.0
     - -0.168
     - -51.5
   * - -9
     - 0.025
     - -50.2
     - 0.546
     - -61.7
     - -0.212
     - -49.6
   * - -8
     - 0.031 *
     - -48.2 *
     - 0.680 *
     - -59.5 *
     - -0.268 *
     - -47.7 *
   * - -7
     - 0.039 *
     - -46.2 *
     - 0.846 *
     - -57.3 *
     - -0.338 *
     - -45.8 *
   * - -6
     - 0.049 *
     - -44.2 *
     - 1.049 *
     - -55.1 *
     - -0.427 *
     - -43.8 *
   * - -5
     - 0.061 *
     - -42.2 *
     - 1.297 *
     - -53.0 *
     - -0.541 *
     - -41.8 *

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
