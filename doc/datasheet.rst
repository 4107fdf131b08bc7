HERD datasheet
==============

HERD is a fully differential ADC driver for the 10-bit diagnostics ADC of an optical-transceiver chip on
IHP SG13G2. It has a closed-loop gain of 4 from the source's open-circuit voltage, drives 2 pF per side at
a 0.6 V output common mode, and trims its own input offset at start-up. It uses sg13_lv devices only and
works from 1.08 V to 1.32 V and from -40 C to 95 C.

Every figure on this page comes from the transistor schematic, with junction areas and estimated wire
loads, simulated by ngspice through ``signoff run signoff/herd.toml`` in the CI run that the README's
results table names. No figure here comes from an extracted layout or from the real-number model, which
do not exist yet.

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
current out of that diode, so the transconductance into the loads is 3.7 times the pair's. Diode
clamps drain the sense divider into the outputs after a power-up with the outputs held high.

The feedback network is made of 2 kOhm rppd units of 223 um2 each. Rin is 4 units and Rf is 17 units plus
a 285 Ohm trim segment, and the 500 Ohm per side of the source is part of the input resistance. A 0.32 pF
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
     - 78.7
     - 87.5
     - 93.2
     - step
   * - differential loop phase margin (deg)
     - at least 55
     - 69.0
     - 75.9
     - 61.0
     - loop
   * - common-mode loop phase margin (deg)
     - at least 45
     - 56.4
     - 60.0
     - 51.6
     - loop
   * - closed-loop gain (V/V)
     - 3.96 to 4.04
     - 4.0036
     - 4.0285
     - 3.9690
     - step
   * - output common mode (mV)
     - 585 to 615
     - 601.8
     - 609.9
     - 585.5
     - step
   * - output common mode 2 us after the supply ramp (mV)
     - 585 to 615
     - 601.8
     - 609.9
     - 585.5
     - step
   * - THD at 1 MHz, 0.8 Vpp (dBc)
     - at most -60
     - -84.0
     - -79.6
     - not required
     - thd
   * - supply current (mA)
     - at most 1.2
     - 0.439
     - not required
     - not required
     - step
   * - gain after calibration, whole IP (V/V)
     - 3.96 to 4.04
     - 4.0036
     - 4.0285
     - 3.9690
     - system
   * - input offset after trim, 20 seeds (mV)
     - -0.6 to 0.6
     - -0.266 to 0.226
     - -0.166 to 0.280
     - not required
     - system
   * - input offset after trim with a full-scale source, 20 seeds (mV)
     - -0.6 to 0.6
     - -0.266 to 0.226
     - not required
     - not required
     - system
   * - input offset before trim, 20 seeds (mV)
     - reported only
     - -1.02 to 1.07
     - -1.11 to 1.08
     - not required
     - system
   * - input-referred noise at 1 MHz (nV/rtHz), stretch
     - at most 20
     - 24.2
     - 21.9
     - 26.3
     - noise

The open-loop DC gain of the OTA with its real loads is 57.3 dB at tt (loop bench, a0_db). The
noise figure is an estimate from ``.noise`` with the source resistors noiseless, and most of it is the
thermal noise of the rppd feedback network.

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

The area, every figure after extraction, the real-number model and the crossings of the
specification's ranges are not characterised yet. ``signoff/pending`` lists each
open item with its reason.
