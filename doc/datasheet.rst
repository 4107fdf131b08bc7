HERD datasheet
==============

HERD is a fully differential ADC driver for the 10-bit diagnostics ADC of an optical-transceiver chip on
IHP SG13G2. It has a closed-loop gain of 4 from the source's open-circuit voltage, drives 2 pF per side at
a 0.6 V output common mode, and trims its own input offset at start-up. It uses sg13_lv devices only and
works from 1.08 V to 1.32 V and from -40 C to 95 C.

Every figure on this page comes from ngspice through ``signoff run`` in the CI run that the README's
results table names (commit 7e97170). The OTA core (``herd_ota``) is simulated from its extracted layout,
and the bias, trim DAC, comparator, switches and feedback network from their schematics with junction
areas and estimated wire loads. No figure here comes from the real-number model, which does not exist
yet.

Design
------

The amplifier is a two-stage Miller OTA. The first stage is a PMOS pair at gm/Id 19 with source
degeneration (gm1 Rdeg = 0.5, so Gm1 = gm1/1.5 = 0.47 mS), an 80 uA PMOS tail and NMOS loads lengthened
to 8 um for open-loop gain. A quarter-scale replica of the tail, Rdeg and pair, with its gates on the
summing nodes, sets 37.5 of the 40 uA in each load, so the loads follow the tail. The second stage is an
NMOS common-source driver with PMOS loads at 150 uA a side and 0.7 pF Miller capacitors with nulling
resistors. VBP is held to VDD by a 4 pF capacitor.

The common-mode loop senses the outputs with an rhigh divider of ratio 1/2 whose capacitors make it a lag
network, compares the result with VOCM divided by an equal network in a PMOS pair, and drives the rest of
each first-stage load through a one-finger CMO diode. A cross mirror takes 6/7 of the reference side's
current out of that diode, so the transconductance into the loads is 3.7 times the pair's. The lag
network remembers the state of a power-up. Diode clamps drain the sense divider into the outputs when it
lies far above them, and a detector on the reference side's current charges it from VDD when the loop
reads the outputs as far too low.

The feedback network is made of 2 kOhm rppd units of 223 um2 each. Rin is 4 units and Rf is 17 units plus
a trim segment of about 360 Ohm, and the 500 Ohm per side of the source is part of the input resistance. A 0.32 pF
cap_cmim lead capacitor across each Rf cancels the lag of the distributed rppd line. SW_FB in series with
each Rf and an always-on device of four times its width in each Rin path keep the gain ratio with the
switches in.

At start-up SW_SHORT joins the input pins and a successive-approximation search sets the 6-bit trim DAC.
Each bit is tried with the loop closed, the loop is then opened for one clock cycle while SW_SUM shorts
the summing nodes, and a StrongARM comparator reads the sign of the open-loop output at the middle of
that cycle. A half-LSB cell is steered against the code during the search and removed when it ends, so
the search rounds to the nearer code. The SAR is synthesisable SystemVerilog and runs in ngspice through
d_cosim with Verilator.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V
   * - INP, INN
     - input
     - from a 1 kOhm differential source at 0.2 V common mode
   * - OUTP, OUTN
     - output
     - to the ADC, 2 pF per side, 0.8 Vpp differential full scale
   * - VOCM
     - input
     - 0.6 V output common-mode reference
   * - IBIAS
     - input
     - 10 uA bias current into the chip
   * - CLK
     - input
     - 1 MHz calibration clock
   * - RST_N
     - input
     - low holds the mid code with the loop closed, rising starts the calibration
   * - DONE
     - output
     - high once the trim code is held

Calibration sequence
--------------------

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - SHORT
     - FB_OPEN
     - Trim code
   * - reset (RST_N low)
     - as held
     - 0
     - 0
     - 100000
   * - entry
     - 1
     - 1
     - 0
     - 100000
   * - each bit, MSB first: preset
     - 1
     - 1
     - 0
     - trial bit set, half-LSB cell on
   * - open-loop integration, STROBE rises at mid-cycle
     - 1
     - 1
     - 1
     - trial bit set
   * - decision
     - 1
     - 1
     - 0
     - bit kept when the comparator reads OUTP above OUTN
   * - exit, DONE high
     - from then on
     - 0
     - 0
     - held, half-LSB cell off

DONE rises at the 20th rising clock edge after RST_N rises, about 20 us with a 1 MHz clock. SW_SHORT
(10 Ohm) and SW_SUM keep the source out of the trim. With a 0.1 V differential source held through the
search, the 20 seeds at tt held the same codes as with a silent source (row offset_fullscale_source).

Performance
-----------

The limits are the specification's. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
resistors and capacitors) and fast (ff, 1.32 V, 95 C, bcs resistors and capacitors). Mismatch figures
cover 20 fixed seeds at each corner named.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - 0.1% settling, 0.8 Vpp differential step (ns)
     - at most 250
     - 113.7
     - 100.2
     - 107.8
     - step
   * - 0.1% settling, OTA core alone (ns)
     - at most 250
     - 113.9
     - 100.0
     - 107.8
     - step
   * - differential loop phase margin (deg)
     - at least 55
     - 64.9
     - 71.7
     - 57.1
     - loop
   * - common-mode loop phase margin (deg)
     - at least 45
     - 59.7
     - 63.9
     - 51.2
     - loop
   * - closed-loop gain (V/V)
     - 3.96 to 4.04
     - 4.0031
     - 4.0287
     - 3.9739
     - step
   * - closed-loop gain, 20 seeds (V/V)
     - 3.97 to 4.03 (project)
     - not required
     - 4.0258 to 4.0345
     - 3.9720 to 3.9767
     - step
   * - output common mode (mV)
     - 585 to 615
     - 598.2
     - 597.4
     - 597.5
     - step
   * - output common mode, 20 seeds (mV)
     - 585 to 615 (project)
     - 591.5 to 604.7
     - 591.0 to 604.8
     - 591.2 to 603.5
     - step
   * - output common mode 2 us after release from VDD (mV)
     - 585 to 615
     - 599.7
     - 591.2
     - 597.4
     - step
   * - output common mode 2 us after a 1 us supply ramp (mV)
     - 585 to 615 (project)
     - 598.2
     - 598.2
     - 597.5
     - powerup
   * - output common mode 2 us after release from ground (mV)
     - 585 to 615 (project)
     - 599.1
     - 589.7
     - 597.5
     - release_low
   * - common-mode overshoot after a 10 mV VOCM step (%)
     - at most 30 (project)
     - 16.2
     - 12.2
     - 25.0
     - cmstep
   * - common-mode 1% settling after a 10 mV VOCM step (ns)
     - at most 2000 (project)
     - 601
     - 717
     - 475
     - cmstep
   * - open-loop DC gain with real loads (dB)
     - at least 60 (project)
     - 55.0
     - 56.1
     - 53.6
     - loop
   * - THD at 1 MHz, 0.8 Vpp (dBc)
     - at most -60
     - -82.3
     - -78.4
     - not required
     - thd
   * - supply current (mA)
     - at most 1.2
     - 0.460
     - not required
     - not required
     - step
   * - gain after calibration, whole IP (V/V)
     - 3.96 to 4.04
     - 4.0031
     - 4.0287
     - 3.9740
     - system
   * - input offset after trim, 20 seeds (mV)
     - -0.6 to 0.6
     - -0.129 to 0.185
     - -0.196 to 0.234
     - not required
     - system
   * - input offset after trim with a full-scale source, 20 seeds (mV)
     - -0.6 to 0.6
     - -0.255 to 0.185
     - not required
     - not required
     - system
   * - held trim code, 20 seeds
     - 1 to 62 (project)
     - 29 to 36
     - 28 to 37
     - not required
     - system
   * - input offset before trim, 20 seeds (mV)
     - reported only
     - -1.39 to 1.51
     - -1.47 to 1.53
     - not required
     - system
   * - input-referred noise at 1 MHz (nV/rtHz), stretch
     - at most 20
     - 24.8
     - 22.4
     - 26.8
     - noise

The open-loop DC gain with real loads stays short of the plan's 60 dB, and the gain over 20 seeds at the
slow corner exceeds the project's 4.03 while it stays within the specification's 4.04. Both are on the
pending list. The noise figure is an estimate from ``.noise`` with the source resistors noiseless, and
most of it is the thermal noise of the rppd feedback network.

Layout
------

The OTA core is drawn by ``layout/herd_ota.py`` from its netlists with the kit's PCells. It measures
212.3 um by 282.4 um (59954 um2 in the CI run), and its extraction adds 2064 fF of wiring
capacitance. The input pair is a common-centroid array with dummies, the degeneration resistors are
interdigitated, and each first-stage load row holds one side only. DRC and LVS are clean in the CI run.

.. figure:: herd_ota_layout.png

   The OTA core as drawn by ``make layout`` (picture from ``make layout-png``).

Curves
------

.. figure:: step_tt.png

   Response to a 0.8 Vpp differential output step at tt (step bench, OTA core extracted). The lower trace is the
   error against the final value, with the 0.1% band dashed.

.. figure:: loop_tt.png

   Differential and common-mode loop gain at tt by double injection (loop bench, OTA core extracted).
   The common-mode loop gain is positive at low frequency, because the replica cancels the positive
   inner loop through Rf and the tail's output conductance. The step in its gain near 0.1 to 1 MHz is
   the sense divider's lag network.

The plots are drawn by ``doc/plot_curves.py`` from the data that the step and loop benches write, with
``make plots``.

Not yet characterised
---------------------

The real-number model and the logic bench are not built yet, and the bias, trim DAC, comparator,
switches and feedback network are not drawn. The corner crossings of the specification's ranges are
in ``doc/crossings.rst``. ``signoff/pending`` lists each open item with its reason.
