Design review
=============

The plan of HERD was reviewed before any design work by reviewers who had no part in it and who got only
the specification and the plan. They worked concrete cases through the plan by hand and reported only
faults that they could show. A second review of the plan added two cases (S1 and S2). Running the landed
benches of the first cut at further corners, crossings and seeds gave cases C1 to C6. The change of the
common-mode loop that fixed them was reviewed again by a reviewer who had no part in it and who got the
specification and the design, and who reported cases T1 to T6. The table gives each failing case, its
severity, the fix, and the test or run that covers it. A figure named in the last column comes from the
CI run of commit 7e97170, with the OTA core extracted, at the typical corner unless another corner is
named. The logic-bench figures come from the CI run of commit 7bfde73.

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
     - ``offset_trimmed`` row (20 seeds at tt and slow), -0.129 to 0.185 mV at tt. The logic bench
       (``logic_bench`` row) runs offsets 0.53 LSB either side of mid code and 12.53 and 12.47 LSB, and each
       ends with its residual within half an LSB of the model (0.47 LSB).
   * - R2
     - The rppd feedback resistors carry about 20 fF per unit to the substrate. Each Rf is a distributed
       RC line that costs 14 to 21 degrees at the 23 MHz crossover, so pm_dm lands near 41 to 46 degrees.
     - serious
     - A cap_cmim lead capacitor across each Rf, on the output side of SW_FB. The loop bench uses the
       kit's rppd models, so the line's capacitance is in the loop.
     - ``pm_dm`` row at every corner, 64.9 degrees at tt.
   * - R3
     - Loads at 0.52 um give only 49 to 55 dB of open-loop gain. The loop-gain error is 0.9 to 1.7%, and
       with the source-resistance term the gain falls to about 3.90 at the fast corner.
     - serious
     - The stage-1 loads and the stage-2 devices are lengthened for gain, recorded as overrides in the
       sizing table. The nominal ratio absorbs the typical loop-gain error.
     - ``gain`` and ``function`` rows at every corner, 4.0031 at tt. The ``a0`` row reads 55.0 dB at tt,
       short of the budget, and stays pending (C3).
   * - R4
     - The 500 Ohm source resistance does not track rppd. With bcs resistors at -40 C the gain is 3.972
       (-0.71%), and with the other terms the crossing reached -1.06%.
     - moderate
     - The nominal gain is centred 0.1% high with a short rppd trim segment in series with each Rf.
     - ``gain`` row at every corner, 3.9739 at the fast corner. ``doc/crossings.rst`` gives the gain at
       the crossings, 3.9710 at fast with 1.08 V and 3.9838 with bcs passives at slow.
   * - R5
     - Degeneration refers the load mismatch to the input one to one. Loads of about 3 um2 give 3.4 mV
       sigma of untrimmed offset, and 4 sigma lies outside the trim range.
     - moderate
     - The longer loads of R3 (mismatch falls as 1/L at fixed gm/Id).
     - ``offset_untrimmed`` figure of the 20-seed run, -1.39 to 1.51 mV at tt, with the held code printed
       for each seed (``held_code`` row, 29 to 36 at tt).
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
     - The headroom sum stays below 0.70 V at the slow corner. The CMFB first drove at least 25% of each
       stage-1 load. Since C1 the replica sets 94% of each load and the CMFB the rest, and the state is
       left through the start-up clamps of C6.
     - ``startup`` row at every corner (output common mode 2 us after the outputs are released), 591.2 mV
       at slow (C6).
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
     - ``pm_cm`` row at every corner, 59.7 degrees at tt.
   * - S2
     - SW_SHORT sits across the pins behind the 1 kOhm source. A full-scale source at start-up leaves
       about 4.8 mV across a 50 Ohm switch, and the search trims it in as offset.
     - serious
     - SW_SUM (150 Ohm) shorts the summing nodes while FB_OPEN is high, so Rin attenuates the residue. A
       run with a full-scale source showed that the closed-loop preset still carried four times the pin
       residue onto the output, so SW_SHORT was also widened to 10 Ohm.
     - ``offset_fullscale_source`` row, 20 seeds at tt with a 0.1 V differential source held through the
       search, -0.255 to 0.185 mV, the same codes as with a silent source. In the logic bench, an offset
       0.1 LSB from a code boundary with a 0.1 V source still ends one code off (-0.6 LSB), which is a listed
       miss in ``signoff/pending``.
   * - C1
     - Output common mode at fast with 1.08 V read 583.6 mV, and 584.9 mV with a zero differential source
       at fast. The diode-loaded CMFB amplifier had a DC gain below one from the output common mode to
       CMG, so the tail's mistracking against fixed loads reached the output almost in full.
     - serious
     - A quarter-scale replica of tail, Rdeg and pair sets the loads' 37.5 of 40 uA, and a PMOS CMFB pair
       with a 6/7 cross mirror drives the rest with a transconductance into X1 of 3.7 times the pair's.
       The step bench reads vocm at zero differential and at both step levels and prints the worst.
     - ``vocm`` and ``vocm_centred`` rows at every corner and ``vocm_low_supply`` at fast with 1.08 V,
       597.4 to 598.2 mV at the corners and 596.0 mV at fast with 1.08 V. The crossings page gives
       595.96 to 598.41 mV at the six crossings.
   * - C2
     - The loop bench's T_cm at 1 Hz had a phase of -180 degrees at tt, slow and fast with 1.08 V: the
       inner common-mode loop through Rf and the tail's output conductance was positive and larger than
       one, so a right-half-plane pole sat in the broken loop.
     - serious
     - The replica now cancels the tail's share of the inner loop, because it sets 37.5 of the 40 uA. The
       loop bench prints the real part of T_cm at 10 Hz with its sign, and the cmstep bench drives a
       10 mV VOCM step through its source resistance.
     - ``t_cm_dc`` row at every corner and ``t_cm_dc_low_supply``, at least 233 at the corners and
       219 at fast with 1.08 V. ``cm_overshoot`` and
       ``cm_settle`` rows at every corner, overshoot 12.2 to 25.0% and 1% settling in 475 to 717 ns.
   * - C3
     - Gain at fast with 1.08 V read 3.9664, and 3.9631 to 3.9694 over 20 seeds, with A0 53.9 dB.
     - serious
     - The Rf trim segment centres the gain between the slow and fast corners, and the loop gain was kept.
       A0 of 60 dB was tried three times (see the design notes) and stays on the pending list.
     - ``gain_centred`` at every corner, ``gain_low_supply`` and ``gain_mismatch`` (20 seeds at fast and slow),
       3.9739 to 4.0287 at the corners, 3.9710 at fast with 1.08 V and 3.9720 to 3.9767 over the
       fast seeds. The slow seeds reach 4.0345 and are pending. ``a0`` row, 53.6 dB at fast, pending.
   * - C4
     - The corners had not been run at the crossings that the specification's ranges allow.
     - moderate
     - ``make crossings`` runs the loop, cmstep, step and system benches at six crossings, outside CI,
       and writes ``doc/crossings.rst``. The start-up miss that it found at ff transistors with wcs
       passives was fixed (C6).
     - ``doc/crossings.rst``. Every row is met at every crossing but ``a0``.
   * - C5
     - Output common mode at slow over 20 seeds ran from 594.0 to 621.6 mV (sigma 7.6 mV).
     - serious
     - The CMFB transconductance into X1 went up (C1), the replica and the CMFB mirrors were enlarged where
       runs with mismatch on one group at a time showed their share, and the spread at slow fell to
       2.5 mV sigma.
     - ``vocm_mismatch`` row, 20 seeds at every corner, 591.0 to 604.8 mV over the 60 seeds.
   * - C6
     - ``startup_vocm_mv`` equalled ``vocm_mv``, because IBIAS was present from the start and the outputs
       started at 0 V, so the power-up state of R7 was never reached.
     - moderate
     - The step bench ramps VDD over 20 us with the outputs held at VDD by a PMOS switch, starts IBIAS
       at 23 us, releases the outputs there and reads the common mode 2 us later. Diode-connected clamps
       drain the sense divider into the low outputs after the release.
     - ``startup`` row at every corner and ``startup_low_supply``, 591.2 mV at slow and 595.6 mV at fast with 1.08 V.
   * - T1
     - With a 1 us supply ramp and VOCM and the bias present from the start, the output common mode at
       slow read 853.6 mV 2 us after the ramp. REF sits at VOCM/2 at once, while SENSE charges through the
       divider's lag network, so the loop drives the outputs to VDD.
     - serious
     - A detector in the CMFB (XMDET against one tail unit) raises SAT when the reference side carries
       less than a quarter of its share, and a weak NMOS then charges SENSE from VDD. Thick-oxide stacks
       that also fixed it were not kept, because the specification allows sg13_lv devices only.
     - ``powerup`` row at every corner, 597.5 to 598.2 mV.
   * - T2
     - With IBIAS late, or with the outputs held at 0 V and released, the outputs stay near VDD for about
       2 us at slow, for the same reason as T1 (0.925 V 2 us after the release from ground).
     - moderate
     - The detector of T1. Its charge device was sized between overshoot after a release from VDD and
       overshoot after a release from ground.
     - ``release_low`` row at every corner, 589.7 mV at slow. A late-bias run at slow read 600.6 mV
       (scratch bench, OTA core extracted, ``signoff sim`` at slow).
   * - T3
     - With 50 fF on CMO and CMG, 30 fF on X1 and 100 fF on SENSE and REF, pm_cm fell to 44.5 degrees at
       ss transistors with bcs passives, 1.08 V and 95 C, and to 45.7 degrees at fast with 1.08 V.
     - moderate
     - A 4 pF capacitor from VBP to VDD removes the path from the outputs through the second-stage loads'
       gate capacitance into the tail, which gave 5 degrees. The drawn core routes current-source drains
       away from their gates.
     - ``pm_cm`` row at every corner and ``pm_cm_low_supply``, with herd_ota extracted, 51.2 degrees at fast and 49.6 degrees at fast with 1.08 V.
   * - T4
     - The system bench reads the untrimmed offset at slow while the outputs are still near VDD.
     - minor
     - None. The untrimmed offset is reported only, and the trimmed offset is read after DONE.
     - ``offset_trimmed`` row.
   * - T5
     - The CMFB comments gave currents that the circuit does not run, and the short CMO diode sits above
       DUMP, so XMCX copies 0.875 of XMDUMP at slow instead of 6/7.
     - minor
     - The comments now give the currents at tt and the ratio, and the centre was set by simulation.
     - ``vocm_centred`` row.
   * - T6
     - After 2 us of 1.5 times full-scale overdrive the output common mode rises to 0.85 V and takes
       1.47 us at slow to return within 1 mV.
     - minor
     - None at the time. Case D3 below added the overdrive rows.
     - ``overdrive_settle``, ``overdrive_cm`` and ``overdrive_cm_settle`` rows (D3).

Signed-off design and first-stage change
----------------------------------------

The signed-off gain-4 design was run again at further cases, which gave D1 to D4. The change of the
first and second stages that fixed D1 was then given to a reviewer who had no part in it, with the
specification, the plan and the changed circuits, to break it at the worst corner. The reviewer ran
the schematic of that change (commit cbb2eee) with ``signoff sim`` at the corners, at six crossings and
over 20 seeds, and reported F1 to F11. Figures in the last column come from the CI run of commit
8a1bdd0 with the OTA core extracted, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Inside the loop at 10 Hz the first stage gave 28.4 dB at fast with 1.08 V, and A0 was 53.1 dB
       there against the plan's 60 dB. The 8 um loads were two thirds of the 16.5 uS on X1.
     - serious
     - Composite loads (a 2 um by 8 um device under a 16 um by 1.04 um device on one gate), 2.08 um
       tails and CMFB shares, and a 34 um driver at 200 uA that holds X1 at 0.34 V or more. The
       conductance on X1 is 5.4 to 5.9 uS (``make x1``, table in ``doc/design_notes.rst``).
     - ``a0`` row at every corner, 62.3 dB at fast and 64.5 dB at tt, and the new ``a0_low_supply``
       row, 61.7 dB at fast with 1.08 V. ``gain_mismatch`` is met, 3.9705 to 4.0291.
   * - D2
     - The layout script read the netlists, placed rows of units and searched free tracks for every
       net. Its device footprints filled 27% of 59954 um2, and it drew two Metal2 tracks 0.01 um apart
       on a device with 1 um fingers.
     - serious
     - ``layout/herd_ota.py`` writes out the placement of each group and the track of each net,
       mirrored about the input pair's axis, with no placer, router or track search. The core is
       137.6 um by 242.1 um with 54% filled by device footprints.
     - ``signoff/herd_ota.toml`` (DRC, LVS, extraction, step bench and two faults), the pytest case that
       draws 1 um fingers with a free source through the kit's DRC, and ``make rules``. Extracted
       against schematic, pm_dm loses 0.5 degrees and pm_cm 1.2 degrees at fast (loop bench).
   * - D3
     - A source at three times full scale left the output common mode at 564 mV (slow) and 713 mV
       (fast) and let it peak at 965 mV during the recovery.
     - moderate
     - The cause is in the first stage and the CMFB's small authority over it (``doc/design_notes.rst``,
       Overdrive recovery). Three attempts did not bound it, and the composite loads made it worse.
     - ``overdrive_settle`` and ``overdrive_cm_settle`` rows are met. ``overdrive_cm`` is missed at every
       corner, 384 to 503 mV against 100 mV, and stands in ``signoff/pending``.
   * - D4
     - model_settle read 14.3% at fast because the model's second overshoot (0.104% of the step)
       exceeded the transistors' (0.086%) and the 0.1% time jumped to a later crossing.
     - moderate
     - ``model/fit.py`` refits the second pole, the zero, the input pole and the delay to the
       transistors' own step, so that the ringing near the band matches.
     - ``model_settle`` row at every corner. The refit takes the small step of the block transient, so
       the full-scale step that the row compares is a prediction, within 6% at every corner.
   * - F1
     - model_settle read -16.2% at tt on the changed circuits with the earlier model fit, because the
       transistors' undershoot sat on the 0.1% band.
     - serious
     - The refit of D4, which reads -0.001% at tt on the changed circuits (model bench on the
       schematic).
     - ``model_settle`` row at every corner.
   * - F2
     - ``tests/test_sizing_table.py`` failed for every changed device, so CI would stop before signoff.
     - serious
     - ``sizing/devices.csv`` has a row for each device of the composites, and ``doc/sizing.rst`` was
       written again.
     - ``make check`` in CI.
   * - F3
     - With a scratch gain-2 network (17 kOhm Rf) at slow, T_cm at 10 Hz was -8787 and negative in 16 of
       20 seeds, so the inner common-mode loop is about 1.18 at gain 2 against 0.43 at gain 4. The tail
       has only 33 mV above saturation at a 0.33 V summing node.
     - moderate
     - None at gain 4, where the loop stays near 0.5 at slow over the seeds. The gain-2 network must
       give the tail more headroom or lower the common-mode impedance at X1.
     - ``t_cm_dc`` row at gain 4, 1071 at fast and 3050 at slow. Open for the programmable gain.
   * - F4
     - pm_cm at fast with 1.08 V fell from 54.1 to 50.0 degrees on the schematic, because the 2.08 um
       shares and CMO diode lower the CMG pole. With the unselected gain strings of the programmable
       gain it is projected near 44 degrees after extraction.
     - moderate
     - None at gain 4. Shares at 1.04 um restore the pole but cost 1.1 dB of A0 at fast with 1.08 V.
     - ``pm_cm_low_supply`` row, 48.9 degrees extracted. Open for the programmable gain (G1).
   * - F5
     - The overdrive recovery took about twice as long as before, and the common mode peaked at 1094 mV
       at tt.
     - moderate
     - As D3.
     - The overdrive rows (D3).
   * - F6
     - The gain over 20 seeds at slow reached 4.0306 against the project's 4.03 with the 2.5 um trim.
     - moderate
     - The Rf trim segment is 2.2 um, which centres the extracted gain over the seeds.
     - ``gain_mismatch`` row, 3.9705 at fast and 4.0291 at slow over 20 seeds.
   * - F7
     - At slow transistors with 95 C the start-up reading reached 615.4 mV in one of 20 seeds.
     - moderate
     - None. ``make crossings`` then found start-up readings missed at fast transistors with wcs
       passives and at tt with 95 C as well. The cases are listed in ``signoff/pending``.
     - ``signoff sim`` of the step bench at slow with temp=95 and 20 seeds, 606.6 to 619.7 mV extracted,
       and ``doc/crossings.rst``.
   * - F8
     - At the fast corner with full output swing X1 falls to 0.33 V, the upper load device sits up to
       37 mV inside its saturation voltage, and A0 falls to 60.4 dB at fast with 1.08 V. The comments
       claimed 0.34 V at every corner.
     - minor
     - The comments give the range at rest and the loss at full swing.
     - ``a0_low_supply`` row (at rest).
   * - F9
     - The composite's comment gave its W/L ratio as 124, where it is 62.
     - minor
     - Corrected.
     - Reading of ``circuits/herd_stage1.sp``.
   * - F10
     - The slew rate fitted by the model bench is 44, 40 and 49 V/us at tt, slow and fast, against the
       plan's 50 V/us per side.
     - minor
     - None. Settling is 102 to 119 ns against 250 ns.
     - ``settle`` row.
   * - F11
     - The op-point deck was not committed and the Makefile had no x1 target.
     - minor
     - ``sizing/x1_op.sp`` and ``sizing/x1.sh`` are committed behind ``make x1``.
     - ``make x1``.

Common-mode control
-------------------

The first-stage change left the CM loop with little authority over X1, which gave H1 to H5, and the
plan's directions for the CM control were read by hand as K1 to K5. The local common-mode loop at X1
that answers them (``doc/design_notes.rst``, Common-mode control) was given, as its first cut of
commit 1a5e7a6, to a reviewer who had no part in it, with the specification, the plan and the circuits.
The reviewer ran its schematic with ``signoff sim`` at the corners, crossings and 20 seeds of each
case, and with scratch benches of its own, and reported M1 to M6. Figures in the last
column come from the CI run of commit 82322a2 with the OTA core extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With the source common mode at 0.27 V, which puts the summing nodes at gain 2's 0.333 V, T_cm
       at 10 Hz ran from -49252 to 34288 over 20 seeds at slow, negative in 5, while pm_cm read 62
       degrees in every seed.
     - serious
     - A local common-mode loop at X1 (rhigh sense of X1 at X1CM, a sense device against a copy of the
       stage-2 load current, six load fingers per side steered through VBL) divides the common-mode
       resistance at X1 by about eight. Its feed comes from the replica's VBC, so that its fingers
       keep the replica's cancellation of the tail.
     - ``t_cm_gain2`` at every corner, 160.4 to 256.7, ``t_cm_gain2_mismatch``, 222.1 to 293.6
       over 20 seeds at slow, and ``t_cm_gain8``, 160.5 to 251.2.
   * - H2
     - The overdrive bench gave a common-mode deviation of 384 to 503 mV and a differential recovery of
       246 to 378 ns.
     - moderate
     - None that meets the row. The local loop holds the X1 common mode, but the CMFB winds up while
       both outputs are clipped and the start-up clamps conduct into the low output. Three attempts
       are in ``doc/design_notes.rst`` (Overdrive recovery).
     - ``overdrive_cm``, 345.2 to 459.1 mV, missed and in ``signoff/pending``. ``overdrive_settle``,
       131.1 to 322.5 ns, and ``overdrive_cm_settle``, 254.4 to 758.1 ns, are met.
   * - H3
     - The start-up readings missed at hot crossings, 563.3 to 619.7 mV.
     - moderate
     - The local loop's X1CM sense is bypassed by 0.2 pF, so that the loop follows the X1 overshoot
       after the release, and the output common mode is set at 598 mV, which leaves room for the 4 to
       9 mV of recovery still under way 2 us after the release at slow and 95 C.
     - ``startup_hot`` at tt and 95 C, 594.7 mV, ``release_low_hot``, 585.8 mV, and the
       crossings page (``doc/crossings.rst``), where every start-up reading is met. ``startup_hot_mismatch``
       over 20 seeds at slow and 95 C reads 604.8 to 616.9 mV, missed and in ``signoff/pending``
       with its three attempts.
   * - H4
     - The logic bench ran the model on its defaults, the loop fit from before the composite loads.
     - minor
     - ``model/defaults.py`` (``make model-defaults``) writes ``model/herd_params_tt.vh`` from the model
       bench's run at tt with the OTA core extracted and names that run in its first lines. The logic
       bench includes it, and the model has no defaults left.
     - ``logic_bench`` row, and ``tests/test_model_defaults.py``.
   * - H5
     - ``model/fit.py`` carried its own Nelder-Mead simplex.
     - minor
     - ``scipy.optimize.minimize`` with the same start, steps and iteration cap.
     - The fit's tests in ``tests/test_model_fit.py``. The model bench at tt before and after the change
       (commits 1284346 and 6166fdd, OTA core extracted) gave the same parameters within 0.4 ppm and
       the same settle_error_pct of -2.91%.
   * - K1
     - A passive clamp across X1 costs A0 or bounds nothing.
     - serious
     - No element across X1. The X1 sense strings end at X1CM, which carries no differential signal, and
       put 0.5 uS on each X1 node.
     - ``a0_low_supply``, 60.72 dB at fast with 1.08 V.
   * - K2
     - An outer CM loop at the second stage drops T_cm below 10.
     - serious
     - The outer loop stays at X1 through the CMFB shares, and the local loop works beside it.
     - ``t_cm_dc``, 160.5 to 251.8, and ``t_cm_dc_low_supply``, 149.3.
   * - K3
     - An rppd shunt at gain 2 alone leaves the inner loop at 0.64 to 0.81.
     - moderate
     - No shunt and no longer tail. The local loop divides the inner loop at every summing-node common
       mode.
     - ``t_cm_gain2_mismatch`` (H1). With a scratch gain-2 network of 8.5 Rf units, T_cm at 10 Hz is
       127 to 265 over 20 seeds at tt, slow and fast (loop bench on the schematic, scratch copy of
       commit 2bbeffe).
   * - K4
     - A string selected at full scale dumps its charge into the summing node.
     - moderate
     - Belongs to the programmable gain, which is not built yet.
     - Open, with the programmable gain in ``signoff/pending``.
   * - K5
     - The plan gave the differential resistance at X1 as the common-mode one.
     - minor
     - The local loop was sized against the common-mode resistance (370 to 440 kOhm).
     - T_cm at 10 Hz is 160.5 to 251.8 at the corners, against 1071 to 3050 before the local loop, which
       is the factor by which the local loop divides the common-mode resistance at X1.
   * - F3
     - With a scratch gain-2 network T_cm at 10 Hz was negative in 16 of 20 seeds at slow.
     - moderate
     - The local loop of H1.
     - Closed. The scratch gain-2 network of K3 reads 127 to 265 over 20 seeds at the three corners.
   * - F4
     - pm_cm at fast with 1.08 V was 48.9 degrees extracted, projected near 44 degrees with the
       unselected strings of the other gains.
     - moderate
     - Miller capacitors of 0.95 pF and the 0.2 pF X1CM bypass.
     - ``pm_cm_low_supply``, 51.23 degrees, ``pm_cm_gain2_low_supply``,
       50.84 degrees, and ``pm_cm_gain8_low_supply``, 51.38 degrees. The strings
       of the other gains are not built, so G1 stays open.
   * - M1
     - With a scratch gain-2 network (17 kOhm Rf) T_cm at 10 Hz was -12897 to 3989 over 20 seeds at slow,
       negative in 17. A source common mode of 0.27 V reproduces gain 2's summing-node voltage but not its
       1.67 times stronger CM feedback.
     - serious
     - The local diode fed from VBC (M2).
     - The scratch gain-2 network of K3, 127 to 265.
   * - M2
     - The local loop's gain was 6 to 7, and the local fingers, fed from VBP, had left the replica's
       cancellation, so the raw inner loop was 5.5 to 6.9 at slow with the summing nodes at 0.333 V and
       0.72 to 0.91 with the local loop closed, against the plan's 0.5.
     - serious
     - The local diode is fed from VBC, which the replica sets, so the local fingers follow the tail as
       the other loads do.
     - ``t_cm_gain2_mismatch``, 222.1 to 293.6, where T_cm at 0.27 V now equals T_cm at 0.2 V
       within a few percent, so the inner loop is small against one.
   * - M3
     - The overdrive deviation was 472 mV at tt, 464 mV at slow and 360 mV at fast.
     - serious
     - As H2.
     - ``overdrive_cm`` in ``signoff/pending``.
   * - M4
     - At slow with 95 C the start-up reading was 606.6 to 617.2 mV over 20 seeds.
     - moderate
     - As H3.
     - ``startup_hot_mismatch``, 604.8 to 616.9 mV, missed and in ``signoff/pending``.
   * - M5
     - ``gain_mismatch`` reached 4.0327 at slow over 20 seeds, against 4.03. The added devices change the
       mismatch draws of every seed.
     - moderate
     - The Rf trim segment went from 2.2 um to 2.44 um, which centres the extracted gain over the seeds.
     - ``gain_mismatch``, 3.971 to 4.029.
   * - M6
     - The 2 MOhm sense strings cost 0.8 dB of A0, which left 60.05 dB at fast with 1.08 V and the
       summing nodes at gain 8's 0.244 V.
     - minor
     - None at gain 4, where ``a0_low_supply`` has 0.7 dB of room. The gain-8 network's lighter load
       adds about 1 dB, and a0 is to be read with that network when it is built.
     - ``a0_low_supply``, 60.72 dB.
   * - DS1
     - The datasheet claimed 117 ns worst settling, a residual within half an LSB, and no VOCM source.
     - minor
     - The table's worst settling, a bound on the search's reading only, VOCM from at most 1 kOhm.
     - ``settle`` row, 124.1 ns.
