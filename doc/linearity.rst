Linearity records
=================

The records on this page come from the real-number model alone, not from the transistors. The
parameters are those that the model bench fitted at the typical corner in the CI run of commit 82322a2, model at its tt fit
(``/work/ci-check/build/signoff/herd/spec/model/tt/herd_params.vh``), and the model ran with a time step of 0.5 ns. The model contains the fitted
open-loop gain, two poles, a zero and an excess delay of the loop, the source path's lag, a slew limit,
the feedback ratio and a first-stage loss that grows with the swing, fitted from the closed-loop chord
gains at 0.4 V and 0.6 V output. Other distortion of the transistors, such as that of the input pair and
of the feedback switches, is not in the model, so the THD row of the specification is judged on the
transistors by the thd bench.

The source drives a 10-bit ADC that samples at 10 MS/s over a differential range of 1 V (LSB
0.98 mV).

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
     - Value
     - Limit
     - Status
   * - Ramp of the source from -0.1 V to 0.1 V over 205 us, 2048 samples
     - INL of the driver against the best line (LSB of the ADC)
     - 0.0127
     - at most 0.5 (project)
     - met
   * - Same ramp
     - Gain of the best line (V/V)
     - 4.00251
     - 3.96 to 4.04
     - met
   * - Sine of 0.1 V amplitude at the source (0.8 Vpp at the output), 979.0 kHz, 4096 samples
     - THD of the model's output, unquantised (dBc)
     - -94.2
     - at most -60
     - met
   * - Same sine
     - SINAD of the model's output, unquantised (dB)
     - 94.2
     - reported only
     - reported
   * - Same sine, sampled by the 10-bit ADC
     - THD (dBc)
     - -86.1
     - at most -60
     - met
   * - Same sine, sampled by the 10-bit ADC
     - SINAD (dB)
     - 60.0
     - at least 59 (project), against 60.0 for ideal quantisation
     - met

You can rebuild this page with ``make linearity``, which runs the model bench at the typical corner
first and then these records. A run that fails writes its error here in place of the table.
