HERD datasheet
==============

HERD is a fully differential ADC driver with a closed-loop gain of 4 and a self-trimmed input offset.
You place it between a 1 kOhm differential source and the 10-bit diagnostics ADC of an
optical-transceiver chip on IHP SG13G2. It drives 2 pF per side at a 0.6 V output common mode, settles
a 0.8 Vpp step to 0.1% within the specification's 250 ns (124.1 ns at worst with the OTA core
extracted, at the tt, slow and fast corners of the table below), and trims its own input offset to
within 0.6 mV at start-up. It uses sg13_lv devices only and works from 1.08 V to 1.32 V and from -40 C to 95 C.

Block diagram
-------------

::

                Rin 8k (rppd)                 Rf 34k (rppd) with lead Cf, SW_FB at the summing node
     INP o--+---/\/\/---+-------------------------/\/\/---------------------+
            |           |SNP    +---------------------------------+         |
         SW_SHORT    SW_SUM --->| stage 1: PMOS pair, Rdeg, tail  |  Cc     |
            |           |SNN    | NMOS loads <-- TRIM DAC (6 bit) |--||--+  |
     INN o--+---/\/\/---+------>| stage 2: NMOS CS, PMOS loads    |------+--o OUTP / OUTN
                                | CMFB: rhigh sense, amp -> loads |            |
     VOCM o-------------------->+---------------------------------+            |
     IBIAS o--> bias mirror --> tail, loads, CMFB, DAC           StrongARM <---+
     CLK, RST_N o--> trim SAR (SystemVerilog) --> TRIM[5:0], SHORT, FB_OPEN, STROBE, DONE

The amplifier is a two-stage Miller OTA. The first stage is a source-degenerated PMOS pair with NMOS
loads, each a composite of an 8 um device under a wide 1.04 um device on one gate, which gives the
stage 37 to 39 dB (``make x1``, schematic). The second stage is an NMOS common-source driver with PMOS
loads and 0.95 pF Miller capacitors. The loaded open-loop gain is 60.72 dB or more at every corner and at
the fast corner with 1.08 V (loop bench, extracted OTA, CI run of 82322a2).

Two loops hold the common mode. The CMFB senses the outputs with an rhigh divider, compares them with
VOCM and drives two fingers of each first-stage load, which sets the output common mode. A local loop
in the first stage holds the common mode of its outputs X1: rhigh strings average X1P and X1N, a small
copy of the second-stage driver compares that average with a copy of the second-stage load current, and
the difference steers six fingers of each load. It lowers the common-mode resistance at X1 about
eightfold, so the positive loop through the tail and Rf stays small at the summing-node common mode of
every gain, and the CMFB keeps the accuracy and the speed of the output common mode. The gain is set by rppd resistors: Rin is 8 kOhm, Rf is 34 kOhm
with a short trim segment, and the 500 Ohm per side of the source counts as part of Rin, so you must
drive HERD from a 1 kOhm differential source for a gain of 4. A 0.36 pF lead capacitor across each Rf
cancels the lag of the resistor line.

At start-up a successive-approximation search sets a 6-bit current DAC that is steered into the
first-stage loads. A StrongARM comparator reads the sign of the open-loop output, so its own offset is
divided by the open-loop gain.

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
     - from a 1 kOhm differential source (500 Ohm per side) at 0.2 V common mode
   * - OUTP, OUTN
     - output
     - to the ADC, 2 pF per side, 0.8 Vpp differential full scale
   * - VOCM
     - input
     - 0.6 V output common-mode reference, from a source of at most 1 kOhm
   * - IBIAS
     - input
     - 10 uA bias current into the chip
   * - CLK
     - input
     - 1 MHz calibration clock
   * - RST_N
     - input
     - low holds the mid code with the loop closed, rising starts the calibration, asynchronous to CLK
   * - DONE
     - output
     - high once the trim code is held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.08 V to 1.32 V
   * - temperature
     - -40 C to 95 C
   * - source
     - 1 kOhm differential, 0.2 V common mode, up to 0.1 V differential (0.8 Vpp at the output)
   * - load
     - 2 pF per side
   * - VOCM
     - 0.6 V, from a source of at most 1 kOhm
   * - IBIAS
     - 10 uA
   * - CLK during calibration
     - 1 MHz
   * - source during calibration
     - zero differential (see Calibration)

The corners of the characteristics below are tt (typical devices, 1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, worst-case resistors and capacitors) and fast (ff, 1.32 V, 95 C, best-case resistors and
capacitors). The corner crossings that the ranges allow, run outside CI, are in ``crossings.rst``.

Electrical characteristics
--------------------------

Each figure below comes from the CI run named under the table. The source column says where the
figure comes from. "Extracted OTA" means that the OTA core (both stages and the CMFB) is simulated
from its extracted layout and the bias, trim DAC, comparator, switches and feedback network from their
schematics, with junction areas and estimated wire loads. "Model" means the real-number model with its
parameters fitted at the same corner. Mismatch rows cover 20 fixed seeds at each corner named. The
limits are the specification's unless marked as the project's own.

.. results-table-start

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Source
     - Run
     - Status
   * - 0.1% settling of a 0.8 Vpp differential output step (settle)
     - at most 250 ns
     - 108.7
     - 108.7
     - 124.1
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - differential loop phase margin (pm_dm)
     - at least 55 deg
     - 63.99
     - 71.71
     - 78.26
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop phase margin (pm_cm)
     - at least 45 deg
     - 52.32
     - 63.09
     - 68.81
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - closed-loop gain from the source's open-circuit voltage (1% error) (gain)
     - 3.96 to 4.04 V/V
     - 3.974
     - 4.001
     - 4.024
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - output common mode (vocm)
     - 585 to 615 mV
     - 596.5
     - 597.7
     - 597.7
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - THD at 1 MHz and 0.8 Vpp differential output (thd)
     - at most -60 dBc
     - -79.15
     - -79.15
     - -75.36
     - extracted OTA
     - thd bench, CI run of 82322a2
     - met
   * - input offset after the start-up trim, every sample (offset_trimmed)
     - -0.6 to 0.6 mV
     - -0.2773
     - 
     - 0.2534
     - extracted OTA
     - system bench, CI run of 82322a2
     - met
   * - supply current (idd)
     - at most 1.2 mA
     - 0.5744
     - 0.5744
     - 0.5744
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - closed-loop gain after start-up calibration, whole IP (function_tt)
     - 3.96 to 4.04 V/V
     - 4.001
     - 4.001
     - 4.001
     - extracted OTA
     - system bench, CI run of 82322a2
     - met
   * - closed-loop gain after start-up calibration, whole IP (function)
     - 3.96 to 4.04 V/V
     - 3.974
     - 4.001
     - 4.024
     - extracted OTA
     - system bench, CI run of 82322a2
     - met
   * - output common mode 2 us after the supply ramp (startup)
     - 585 to 615 mV
     - 593.3
     - 599.5
     - 599.5
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - model 0.1% settling time against the transistor result (model_settle)
     - -15 to 15 %
     - -3.2
     - -3.2
     - 3.17
     - model against the extracted OTA
     - model bench, CI run of 82322a2
     - met
   * - self-checking logic bench failures (logic_bench)
     - at most 0
     - 0
     - 0
     - 0
     - RTL around the model
     - logic bench, CI run of 82322a2
     - met
   * - unknown outputs after reset (logic_reset)
     - at most 0
     - 0
     - 0
     - 0
     - RTL around the model
     - logic bench, CI run of 82322a2
     - met
   * - worst setup slack, slow corner (flow_setup)
     - at least 0 ns
     - 49.34
     - 49.34
     - 49.34
     - routed trim SAR
     - flow bench, CI run of 82322a2
     - met
   * - worst hold slack, fast corner (flow_hold)
     - at least 0 ns
     - 0.1231
     - 0.1231
     - 0.1231
     - routed trim SAR
     - flow bench, CI run of 82322a2
     - met
   * - violations after detailed routing (flow_route)
     - at most 0
     - 0
     - 0
     - 0
     - routed trim SAR
     - flow bench, CI run of 82322a2
     - met
   * - input offset before trim (reported only) (offset_untrimmed)
     - reported only
     - -1.356
     - 
     - 1.58
     - extracted OTA
     - system bench, CI run of 82322a2
     - reported
   * - input-referred noise at 1 MHz, estimated from .noise (noise)
     - at most 20 nV/rtHz, stretch
     - 21.86
     - 24.23
     - 26.3
     - extracted OTA
     - noise bench, CI run of 82322a2
     - missed (stretch), pending
   * - input offset after a start-up trim with a 0.1 V differential source (offset_fullscale_source)
     - -0.6 to 0.6 mV
     - -0.276
     - 
     - 0.1859
     - extracted OTA
     - system bench, CI run of 82322a2
     - met
   * - overshoot of the output common mode after a 10 mV step of VOCM, in percent of the output step (cm_overshoot)
     - at most 30 %
     - 7.858
     - 12.67
     - 22.53
     - extracted OTA
     - cmstep bench, CI run of 82322a2
     - met
   * - 1% settling of the output common mode after a 10 mV step of VOCM, reported as 1 ms where it rings on to the end of the run (cm_settle)
     - at most 2000 ns
     - 566
     - 677.7
     - 853.3
     - extracted OTA
     - cmstep bench, CI run of 82322a2
     - met
   * - 0.1% recovery of the differential output after 3 us at three times full scale, with the source stepped to -0.1 V (overdrive_settle)
     - at most 500 ns
     - 131.1
     - 227.1
     - 322.5
     - extracted OTA
     - overdrive bench, CI run of 82322a2
     - met
   * - largest deviation of the output common mode from 600 mV from the end of the overdrive on (overdrive_cm)
     - at most 100 mV
     - 345.2
     - 452.5
     - 459.1
     - extracted OTA
     - overdrive bench, CI run of 82322a2
     - missed, pending
   * - time until the output common mode stays within 15 mV of its final value after the overdrive, 1 ms where it never does (overdrive_cm_settle)
     - at most 1000 ns
     - 254.4
     - 254.4
     - 758.1
     - extracted OTA
     - overdrive bench, CI run of 82322a2
     - met
   * - output common mode within 10 mV of 600 mV, the worst of zero differential and both step levels (vocm_centred)
     - 590 to 610 mV
     - 596.5
     - 597.7
     - 597.7
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - output common mode within 10 mV of 600 mV at the low-supply crossing (vocm_low_supply)
     - 590 to 610 mV
     - 595.6
     - 
     - 595.6
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - output common mode over 20 mismatch seeds at every corner (vocm_mismatch)
     - 585 to 615 mV
     - 589.4
     - 
     - 603.3
     - extracted OTA
     - step_short bench, CI run of 82322a2
     - met
   * - output common mode 2 us after the outputs are released from VDD (startup_low_supply)
     - 585 to 615 mV
     - 593.5
     - 
     - 593.5
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - output common mode 2 us after a 1 us supply ramp, with the outputs free and the bias present (powerup)
     - 585 to 615 mV
     - 596.7
     - 598.1
     - 599.1
     - extracted OTA
     - powerup bench, CI run of 82322a2
     - met
   * - output common mode 2 us after outputs held at ground are released as the bias starts (release_low)
     - 585 to 615 mV
     - 596
     - 599.9
     - 599.9
     - extracted OTA
     - release_low bench, CI run of 82322a2
     - met
   * - closed-loop gain within 0.75% of 4 (gain_centred)
     - 3.97 to 4.03 V/V
     - 3.974
     - 4.001
     - 4.024
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - closed-loop gain within 0.75% of 4 at the low-supply crossing (gain_low_supply)
     - 3.97 to 4.03 V/V
     - 3.973
     - 
     - 3.973
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - closed-loop gain over 20 mismatch seeds (gain_mismatch)
     - 3.97 to 4.03 V/V
     - 3.971
     - 
     - 4.029
     - extracted OTA
     - step_short bench, CI run of 82322a2
     - met
   * - loaded open-loop DC gain of the OTA, the plan's budget for the gain error (a0)
     - at least 60 dB
     - 61.32
     - 63.66
     - 64.57
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - loaded open-loop DC gain of the OTA at the low-supply crossing (a0_low_supply)
     - at least 60 dB
     - 60.72
     - 
     - 60.72
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop gain at 10 Hz, real part with its sign, so that no inner positive loop dominates (t_cm_dc)
     - at least 10 V/V
     - 160.5
     - 196.7
     - 251.8
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop gain at 10 Hz at the low-supply crossing (t_cm_dc_low_supply)
     - at least 10 V/V
     - 149.3
     - 
     - 149.3
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop phase margin at the low-supply crossing (pm_cm_low_supply)
     - at least 45 deg
     - 51.23
     - 
     - 51.23
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - differential loop phase margin at the low-supply crossing (pm_dm_low_supply)
     - at least 55 deg
     - 63.7
     - 
     - 63.7
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop gain at 10 Hz with the summing nodes at gain 2's common mode (t_cm_gain2)
     - at least 10 V/V
     - 160.4
     - 
     - 256.7
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop gain at 10 Hz with the summing nodes at gain 2's common mode, 20 mismatch seeds (t_cm_gain2_mismatch)
     - at least 10 V/V
     - 222.1
     - 
     - 293.6
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop gain at 10 Hz with the summing nodes at gain 8's common mode (t_cm_gain8)
     - at least 10 V/V
     - 160.5
     - 
     - 251.2
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop phase margin with the summing nodes at gain 2's common mode (pm_cm_gain2)
     - at least 45 deg
     - 52.25
     - 
     - 65.92
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop phase margin at gain 2's summing-node common mode and the low-supply crossing (pm_cm_gain2_low_supply)
     - at least 45 deg
     - 50.84
     - 
     - 50.84
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop phase margin with the summing nodes at gain 8's common mode (pm_cm_gain8)
     - at least 45 deg
     - 52.35
     - 
     - 69.4
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - common-mode loop phase margin at gain 8's summing-node common mode and the low-supply crossing (pm_cm_gain8_low_supply)
     - at least 45 deg
     - 51.38
     - 
     - 51.38
     - extracted OTA
     - loop bench, CI run of 82322a2
     - met
   * - output common mode 2 us after the outputs are released from VDD, at 95 C (startup_hot)
     - 585 to 615 mV
     - 594.7
     - 
     - 594.7
     - extracted OTA
     - step bench, CI run of 82322a2
     - met
   * - output common mode 2 us after the outputs are released from VDD, slow transistors at 95 C, 20 mismatch seeds (startup_hot_mismatch)
     - 585 to 615 mV
     - 604.8
     - 
     - 616.9
     - extracted OTA
     - step bench, CI run of 82322a2
     - missed, pending
   * - output common mode 2 us after outputs held at ground are released, at 95 C (release_low_hot)
     - 585 to 615 mV
     - 585.8
     - 
     - 585.8
     - extracted OTA
     - release_low bench, CI run of 82322a2
     - met
   * - code held by the trim after start-up, never at either end of the range (held_code)
     - 1 to 62
     - 28
     - 
     - 37
     - extracted OTA
     - system bench, CI run of 82322a2
     - met
   * - worst error of a trim DAC bit weight, which adds to the half LSB that the search leaves (trim_weight)
     - -0.5 to 0.5 LSB
     - 0.004628
     - 0.005921
     - 0.00835
     - schematic DAC, read by the model bench
     - model bench, CI run of 82322a2
     - met
   * - 0.1% settling of a 0.8 Vpp differential output step, OTA core extracted (settle)
     - at most 250 ns
     - 108.5
     - 108.5
     - 124.2
     - extracted OTA core alone
     - step bench, CI run of 82322a2
     - met

All figures are from the CI run of commit 82322a2 on a clean clone with an empty HOME (bash .ci/run), written into this table by ``doc/results.py``.

.. results-table-end

Calibration
-----------

Hold RST_N low until the supply and IBIAS have settled. RST_N is taken through a two-flop synchroniser,
so you can release it at any time with respect to CLK. Two clock cycles after the release the search
starts, and it takes three cycles a bit, MSB first.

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
   * - reset release through the synchroniser
     - 2
     - 0
     - 0
     - 100000
   * - entry
     - 1
     - 1
     - 0
     - 100000
   * - each bit, preset with the loop closed
     - 1
     - 1
     - 0
     - trial bit set, half-LSB cell on
   * - each bit, open-loop integration, STROBE rises at mid-cycle
     - 1
     - 1
     - 1
     - trial bit set
   * - each bit, decision
     - 1
     - 1
     - 0
     - bit kept when the comparator reads OUTP above OUTN
   * - exit, DONE high
     - from then on
     - 0
     - 0
     - held, half-LSB cell off

DONE rises at the 22nd rising clock edge after RST_N rises, 22 us with a 1 MHz clock. While SHORT is
high, SW_SHORT (10 Ohm) joins the input pins, and while FB_OPEN is high, SW_SUM joins the summing
nodes. The half-LSB cell makes the search round to the nearer code, so the offset that the search reads
is left within half an LSB plus the error of the bit weights. The feedback network carries no steady
current while the search reads, so the mismatch of its resistors and switches lies outside the search
and adds to the residual (row offset_trimmed). The LSB is 0.40 mV at the source at tt (model bench).

Keep the source at zero differential while DONE is low. A full-scale source leaves about 1 mV across
SW_SHORT, which the closed-loop preset carries onto the output, and it can move the result by one code
when the offset lies within about a tenth of an LSB of a code boundary. The offset after trim stays
within the 0.6 mV of the specification in that case too (row offset_fullscale_source, and the logic
bench's listed miss in ``signoff/pending``).

Real-number model
-----------------

``model/herd_model.sv`` is a real-number SystemVerilog model of the whole IP for your system
simulations. Its analog ports are ``real`` (``vinp``, ``vinn``, an input-referred ``offset_v``,
``voutp``, ``voutn`` and the supply current ``idd``), and its logic ports take the trim SAR's signals
(``trim``, ``short_inputs``, ``fb_open``, ``half``, ``strobe`` and ``comp``). It contains the open-loop gain, two
poles, a zero and an excess delay of the loop, the slew limit, a first-stage loss that grows with the
swing, the feedback network with its switches, the trim DAC with its bit weights and centring cells,
the output common mode and the supply current. The model bench fits every parameter at each corner
from block simulations (loop gain, a closed-loop transient with the DAC codes and a step), writes them
as ``herd_params.vh`` in its run folder, and compares the model's 0.1% settling with the transistors'
on the same 0.8 Vpp step (row model_settle, within 15%).

The fitted parameters have no defaults, so an instance that omits them fails to elaborate. For the
fit at tt, include ``model/herd_params_tt.vh`` in the parameter list and add ``model`` to the include
path (``iverilog -I model``), as the logic bench does::

    herd_model #(
    `include "herd_params_tt.vh"
    ) driver ( ... );

That file is written by ``make model-defaults`` from the model bench's run at tt, and its first lines
name the run. For another corner, include the ``herd_params.vh`` of that corner's run instead.

The model settles within 15% of the transistors at every corner, but at fast its second overshoot
(0.104% of the step against 0.086% for the transistors, read from the model bench's waveforms at fast
with ``signoff sim`` on the code of the CI run) just touches the 0.1% band, so the settling time that
it gives jumps to the later crossing. Use the model for long records and system timing,
and the transistors for settling margins. The long linearity records of the model (a slow ramp and a
1 MHz sine as the 10-bit ADC samples them) are in ``linearity.rst``.

Area
----

The OTA core is drawn and measures 139.6 um by 266.1 um (37153 um2). The other analog blocks are not
drawn yet, and their area is an estimate from ``make area``: the device footprints of each netlist times
the ratio of drawn area to device footprint of the OTA core (1.85). The trim SAR is placed and routed
by the kit's OpenROAD flow (``make flow``).

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Source
   * - herd_ota
     - 37153
     - drawn layout
   * - herd_feedback
     - 20252
     - estimate
   * - herd_bias
     - 5392
     - estimate
   * - herd_trim_dac
     - 1125
     - estimate
   * - herd_switches
     - 201
     - estimate
   * - herd_comparator
     - 91
     - estimate
   * - analog total
     - 64215, of which 27062 estimated
     -
   * - herd_trim_sar
     - 2281 of cells in a 150 um by 150 um die
     - routed by the OpenROAD flow

Curves
------

The curves below were drawn by ``doc/plot_curves.py`` from the waveforms that the benches wrote at tt
in the CI run of 82322a2. ``make plots`` runs the same benches at tt with ``signoff sim`` and draws them
again.

.. figure:: step_tt.png

   Response to a 0.8 Vpp differential step at tt (step bench, extracted OTA). The lower trace is the
   error against the final value, with the 0.1% band dashed.

.. figure:: loop_tt.png

   Differential and common-mode loop gain at tt by double injection (loop bench, extracted OTA).

.. figure:: thd_tt.png

   Harmonics of a 0.8 Vpp 1 MHz output at tt (thd bench, extracted OTA).

.. figure:: offset_tt.png

   Input offset before and after the start-up trim over 20 seeds at tt (system bench, whole IP,
   extracted OTA).

.. figure:: model_step_tt.png

   Settling error of the model and of the transistors on the same 0.8 Vpp step at tt (model bench).

.. figure:: herd_ota_layout.png

   The OTA core as drawn by ``make layout`` (picture from ``make layout-png``).

.. figure:: herd_trim_sar_layout.png

   The trim SAR after routing by ``make flow``.

Open items
----------

After an overdrive the output common mode leaves 600 mV by 345.2 to 459.1 mV, against the project's
100 mV. The differential output recovers within 322.5 ns and the common mode returns to its window within
758.1 ns (overdrive bench, extracted OTA, CI run of 82322a2), so you lose a few conversions after an
overload, and the ADC must tolerate the excursion. At slow and 95 C the output common mode is still
recovering 2 us after the outputs are released from VDD, and over 20 seeds it reads up to
616.9 mV against 615 mV (step bench, extracted OTA, same run). The noise stretch row is missed, because the
feedback network alone gives about 18 nV/rtHz. ``signoff/pending`` lists each open item with its reason
and best figure.
