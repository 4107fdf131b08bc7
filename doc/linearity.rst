Linearity records
=================

The records on this page come from the real-number model alone, not from the transistors. The
model was run with the parameters that the model bench fitted at the typical corner in the model bench at tt on commit 39345da
(``build/signoff/herd.sim.model/spec/model/tt/herd_params.vh``), with a time step of 0.5 ns. The model contains the fitted open-loop gain, two
poles, a zero and an excess delay of the loop, the source path's lag, a slew limit, the feedback ratio
and a third-order compression of the open-loop stage, fitted from the closed-loop chord gains at
0.4 V and 0.6 V output. Other distortion of the transistors, such as that of the input pair and of the
feedback switches, is not in the model, so the THD row of the specification is judged on the
transistors by the thd bench.

The source drives a 10-bit ADC that samples at 10 MS/s over a differential range of 1 V (LSB
0.98 mV).

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
     - Value
   * - Ramp of the source from -0.1 V to 0.1 V over 205 us, 2048 samples
     - INL of the driver against the best line
     - 0.0276 LSB of the ADC
   * - Same ramp
     - Gain of the best line
     - 4.00586 V/V
   * - Sine of 0.1 V amplitude at the source (0.8 Vpp at the output), 979.0 kHz, 4096 samples
     - THD of the model's output, unquantised
     - -87.4 dBc
   * - Same sine
     - SINAD of the model's output, unquantised
     - 87.4 dB
   * - Same sine, sampled by the 10-bit ADC
     - THD
     - -88.8 dBc
   * - Same sine, sampled by the 10-bit ADC
     - SINAD
     - 60.0 dB

You can rebuild this page with ``make linearity``, which runs the model bench at the typical corner
first and then these records.
