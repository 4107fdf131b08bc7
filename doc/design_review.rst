Design review
=============

The plan of HERD was reviewed before any design work by reviewers who had no part in it and who got only
the specification and the plan. They worked concrete cases through the plan by hand and reported only
faults that they could show. A second review of the plan added two cases (S1 and S2). The table gives each
failing case, its severity, the fix, and the test or run that covers it. A figure named in the last
column comes from the run that the README's results table names, on the schematic at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim search truncates. An OTA offset of +0.17 mV puts the DAC zero at code 31.5, the search
       holds 011111 and leaves 0.43 mV at the source, so the offset budget reached 0.72 mV.
     - serious
     - A half-LSB cell in ``herd_trim_dac`` is steered against the code during every decision and dumped
       when DONE rises, so the search rounds to the nearer code. Mid code with the half cell on gives zero
       differential current. The budget is 0.47 mV.
     - ``offset_trimmed`` row (20 seeds at tt and slow), -0.266 to 0.226 mV at tt. The logic-bench case at
       an offset just past a code boundary is pending with the logic bench.
   * - R2
     - The rppd feedback resistors carry about 20 fF per unit to the substrate. Each Rf is a distributed
       RC line that costs 14 to 21 degrees at the 23 MHz crossover, so pm_dm lands near 41 to 46 degrees.
     - serious
     - A cap_cmim lead capacitor across each Rf, on the output side of SW_FB. The loop bench uses the
       kit's rppd models, so the line's capacitance is in the loop.
     - ``pm_dm`` row at every corner, 69.0 degrees at tt.
   * - R3
     - Loads at 0.52 um give only 49 to 55 dB of open-loop gain. The loop-gain error is 0.9 to 1.7%, and
       with the source-resistance term the gain falls to about 3.90 at the fast corner.
     - serious
     - The stage-1 loads and the stage-2 devices are lengthened for gain, recorded as overrides in the
       sizing table. The nominal ratio absorbs the typical loop-gain error.
     - ``gain`` and ``function`` rows at every corner, 4.0036 at tt. ``a0_db`` from the loop bench is
       57.3 dB at tt, short of the budget, and stays pending.
   * - R4
     - The 500 Ohm source resistance does not track rppd. With bcs resistors at -40 C the gain is 3.972
       (-0.71%), and with the other terms the crossing reached -1.06%.
     - moderate
     - The nominal gain is centred 0.1% high with a short rppd trim segment in series with each Rf.
     - ``gain`` row at every corner, 3.9690 at the fast corner. The step bench at the four crossings,
       outside CI, is pending.
   * - R5
     - Degeneration refers the load mismatch to the input one to one. Loads of about 3 um2 give 3.4 mV
       sigma of untrimmed offset, and 4 sigma lies outside the trim range.
     - moderate
     - The longer loads of R3 (mismatch falls as 1/L at fixed gm/Id).
     - ``offset_untrimmed`` figure of the 20-seed run, -1.02 to 1.07 mV at tt, with the held code printed
       for each seed (30 to 35 at tt).
   * - R6
     - The summing nodes sit at 0.20 V during calibration and 0.28 V in operation. The tail current moves
       by about 2.3%, and that share of the untrimmed offset returns.
     - moderate
     - The DAC cells are biased from the tail's gate line VBP, so the trim current follows the tail.
     - ``offset_trimmed`` row.
   * - R7
     - During the supply ramp the outputs follow VDD and the summing nodes rise to about 0.38 V. With a
       starved tail and a small CMFB share, both outputs can stay at VDD.
     - moderate
     - The headroom sum stays below 0.70 V at the slow corner, and the CMFB drives at least 25% of each
       stage-1 load.
     - ``startup`` row at every corner (output common mode 2 us after the supply ramp), 601.8 mV at tt.
   * - R8
     - With an open-loop gain near 50 dB, 1 us of integration gives a gain of about 240, and 20 mV of
       comparator offset becomes 0.11 mV at the source.
     - moderate
     - The budget uses the real open-loop gain. The integration can be lengthened by whole cycles.
     - ``offset_trimmed`` row.
   * - S1
     - The common-mode loop closes inside ``herd_ota``, so a bench that injects only at the block's pins
       measures the weak path through Rf and the tail, and an extracted core offers no break point.
     - serious
     - The CMFB amplifier's output (CMO) and the load gates that it drives (CMG) are separate pins of
       ``herd_ota``. ``herd_analog`` joins them, and the loop bench injects between them.
     - ``pm_cm`` row at every corner, 56.4 degrees at tt.
   * - S2
     - SW_SHORT sits across the pins behind the 1 kOhm source. A full-scale source at start-up leaves
       about 4.8 mV across a 50 Ohm switch, and the search trims it in as offset.
     - serious
     - SW_SUM (150 Ohm) shorts the summing nodes while FB_OPEN is high, so Rin attenuates the residue. A
       run with a full-scale source showed that the closed-loop preset still carried four times the pin
       residue onto the output, so SW_SHORT was also widened to 10 Ohm.
     - ``offset_fullscale_source`` row, 20 seeds at tt with a 0.1 V differential source held through the
       search, -0.266 to 0.226 mV, the same codes as with a silent source.
