Design notes
============

Each entry records a design failure met while HERD was built, with its cause and the fix that went in.
Figures are from the schematic at tt unless a corner is named, from the bench runs made while each
fault was found and fixed (``signoff sim signoff/herd.toml BENCH --corner tt``), not from the CI run.

Amplifier core
--------------

**The output common mode sat 47 mV low.** The fixed first-stage loads and the tail were out of balance
through NMOS drain-voltage errors, and VBP ran 6% high. The diode-loaded CMFB amplifier has a small
transconductance, so the imbalance showed up almost fully as common-mode error. A lift diode under the
VBN feed now holds its drain near the tail's, the VBP feed was made 6% narrower, and the fixed-load width
was set at tt.

**The common-mode loop had 8 degrees of margin.** The 0.3 pF gate of the CMFB pair made the sense
divider's ratio fall from 0.5 to 0.19 above 3 MHz, and the CMG node had a pole near 16 MHz. The pair was
shortened to 0.52 um, the bypass capacitors were sized with its gate counted, and the CMFB share was made
smaller, which moved the CMG pole to about 40 MHz. pm_cm is now 56 degrees.

**The open-loop gain fell to 48 dB at the fast corner.** With the second-stage driver at gm/Id 15, the
first-stage outputs dropped to 0.23 V and pushed the loads toward triode. The driver now runs at gm/Id 12,
which holds them near 0.34 V.

**The differential margin fell to 53 degrees when the input pair grew.** The pair moved to 1.04 um for
output resistance, and its larger gate added lag at the summing nodes. The lead capacitor went to 0.32 pF
and the nulling resistor to 2.6 kOhm, which gives 69 degrees.

**The loop bench read the open-loop gain 2.3 dB high.** The series injection source changes the OTA's
load. a0_db is now the return ratio divided by the feedback factor, which agreed within 0.01 dB with a
separate open-loop run with the loop broken at the OTA inputs.

**The common-mode loop gain changed sign at the slow corner.** The loop bench read T_cm = -707 at 10 Hz.
The output common mode reaches the summing nodes through Rf and moves the tail's drain, and the tail's
output conductance (20 uS at slow with 0.24 V across it) turns that into common-mode current at X1. This
inner loop is positive. The replica then set only the fixed loads' 25 of 40 uA, so 37.5% of the tail's
change was left uncancelled and the inner loop gain reached about one. The replica now sets 37.5 of the
40 uA, and the CMFB share carries only the rest, so T_cm is positive at every corner and crossing.

**The common-mode margin fell to 40 degrees at fast with 1.08 V.** Three lags sat under the 4 MHz
crossover. The sense divider's lag doublet was too close, the 4 um CMO and share devices put a pole on
CMG, and the CM loop has no lead from Rf as the differential loop does. A run with VBP held by a large
capacitor also showed 20 degrees lost through VBP, which the output common mode moves through the gate
capacitance of the second-stage loads and which feeds the tail. An RC filter on the tail's gate did not
help, because it moved the inner loop's phase instead. The fix was to shorten the CMO and share devices
to 1.04 um, to make the replica a quarter of the stage (its lower VBN impedance alone gave 4.5 degrees),
and to raise the Miller capacitors to 0.7 pF, which gave 50 degrees at that crossing. The extracted core
then showed the same VBP path through about 18 fF from each output to VBP (11 fF after rerouting). A
4 pF capacitor from VBP to VDD in ``herd_bias`` now holds VBP, and pm_cm at fast with 1.08 V rose from
50.0 to 55.0 degrees on the schematic (loop bench).

**The output common mode spread 7.3 mV sigma over 20 seeds at slow.** Runs with the kit's mismatch left
on one group of devices at a time showed the CMFB diodes (5.8 mV) and the tail against its replica
(4.4 mV) as the main terms, while the CMFB pair gave 0.8 mV and the divider resistors 1.2 mV. The
diodes' error acts as an offset of the CMFB amplifier, and the tail's error is divided by the
transconductance from the sense node into X1. XMCX now takes 6/7 of the reference current out of a
one-finger CMO diode, which two-finger shares copy, so the transconductance into X1 is 3.7 times the
pair's. The pair went to 48 um at 1.04 um (0.27 mS) and XMCX and XMDUMP to 2.08 um. The bottom divider
capacitors grew to 2.5 pF to hold the crossover near 5 MHz. The spread is now 2.5 mV sigma at slow.

**The output common mode sat 14 mV high.** With the cross mirror at 2/3, the CMO diode gave 5.4 uA at
balance, but the shares needed 4.4 uA. The CMO, cross-mirror and dump devices now run close to one
current per finger, so the balance follows the finger count, and 6 of 7 dump fingers put the centre
within 3 mV at every corner.

**Start-up missed by 16 mV with fast transistors and wcs passives.** While the outputs are held at VDD,
the sense divider charges to VDD/2. At the release the outputs fall to ground, but the capacitive
divider passes only 7% of that fall, so SENSE stays above REF and the loop keeps the outputs low until
the divider discharges, about 1.4 us with wcs passives. The common mode read 569 mV 2 us after the
release. Halving the divider resistors fixed start-up but cost 10 degrees of pm_cm. Two diode-connected
NMOS clamps now drain SENSE into the outputs when it lies more than a threshold above them. They are off
in operation, and a matched pair from REF to VOCM cancels their leakage, which moved the common mode by
7 mV at 95 C without it. Start-up now reads 600 mV at that crossing.

**A fast power-up held the outputs at VDD for over 2 us at slow.** With a 1 us supply ramp and VOCM and
the bias present from the start, REF sits at VOCM/2 at once, while SENSE charges through the divider's
lag network (about 2.4 us at slow). The loop read the outputs as low and drove them to VDD, and the
common mode read 836 mV 2 us after the ramp. Two thick-oxide stacks that charged SENSE while both outputs
stood a threshold above it fixed the case, but the specification allows sg13_lv devices only, and sg13_lv
stacks leaked enough at 95 C to move the common mode by 60 mV. The fix that went in is a detector on the
CMFB itself: a mirror of five dump fingers against one tail unit raises SAT only when the reference side
carries less than a quarter of its share, which never happens in operation, and a weak NMOS then charges
SENSE from VDD. A first, stronger charge device overshot REF and cost the held start-up 12 mV at slow,
and a weaker one (2 um by 8 um) let the outputs overshoot to 0.9 V when they were released from ground,
which read 616 mV 2 us later. At 2 um by 4 um the powerup bench reads 598.2 mV, the held start-up
591.2 mV and the release from ground 589.7 mV at slow (OTA core extracted, ``signoff sim`` at slow).

**The larger replica cost 1.8 degrees of differential margin.** The replica pair's gates sit on the
summing nodes, and its doubled gate capacitance added lag there. The 0.7 pF Miller capacitors restore
59 degrees at fast, and settling stays near 110 ns.

**The gain spread from 3.962 to 4.020 over the corners.** The fixed 500 Ohm source takes 6% of the input
resistance, so the +-11% rppd corners move the gain by about +-0.65%, and the loop-gain error is largest at
fast. The Rf trim segment went from 5.65 um to 7.2 um, which centres the gain between the slow and fast
corners (3.971 to 4.029).

**The open-loop gain stayed 5 to 7 dB short of the plan's budget.** It read 57.3 dB at tt and 54.4 dB
at fast against 60 dB at fast, and three attempts (8 um loads, the driver at gm/Id 12, a 2.08 um driver at
the same width) did not close it. The table below comes from ``make x1``, which runs
``sizing/x1_op.sp`` at the operating point of the closed loop and reads each device on X1P, with the
pair and the loads divided by their degeneration. The first stage's gain is X1 over the summing nodes
at 10 Hz inside the loop, and the total conductance is Gm1 over that gain. The DAC switches and the
Miller branch add less than 0.01 uS. The "before" rows are the run on the circuits of commit 349dc33,
with a deck that then read the plain 8 um load directly. All figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - X1 (V)
     - Loads (uS)
     - CMFB share (uS)
     - Pair (uS)
     - Total (uS)
     - Gm1 (uS)
     - Stage gain (dB)
   * - tt, before
     - 0.339
     - 11.07
     - 2.86
     - 2.61
     - 16.55
     - 457
     - 28.8
   * - slow, before
     - 0.402
     - 11.04
     - 2.62
     - 2.74
     - 16.41
     - 474
     - 29.2
   * - fast at 1.08 V, before
     - 0.270
     - 10.86
     - 2.98
     - 2.46
     - 16.31
     - 430
     - 28.4
   * - tt
     - 0.400
     - 0.76
     - 1.52
     - 3.15
     - 5.43
     - 459
     - 38.6
   * - slow
     - 0.452
     - 0.82
     - 1.48
     - 3.23
     - 5.54
     - 481
     - 38.8
   * - fast at 1.08 V
     - 0.342
     - 1.20
     - 1.51
     - 3.15
     - 5.88
     - 428
     - 37.2

The loads were two thirds of the conductance. In the kit's model an 8 um sg13_lv NMOS at the stage's
drain voltage gives a gm/gds of only 38 to 53, and a sweep of a 10 um by 8 um device from 0.34 V to
0.70 V of drain voltage raised it only from 39 to 64, so more drain voltage alone could not buy 6 dB.
Each load is now a composite of a 2 um by 8 um lower device and a 16 um by 1.04 um upper device per
finger on the same gate. The lower device runs near the edge of saturation and degenerates the upper
one, which runs in weak inversion, so the load's conductance falls about tenfold in the same headroom.
The replica's VBN diode and the CMFB's tail bias use the same composite, so that the mirrors keep their
ratios. The CMFB shares and the CMO diode went from 1.04 um to 2.08 um, which halves the shares' part.

**The composite loads needed more drain voltage at the fast corner.** With the driver unchanged, X1
sat at 0.27 V at the fast corner with 1.08 V, the lower device left the upper one about 50 mV, and A0
rose only to 56.8 dB at fast, while the larger drain capacitance on X1 cost 7 degrees of pm_dm (51.9
degrees, loop bench at fast on the schematic). The driver went from 45 um to 34 um and its current from
150 uA to 200 uA, which holds X1 at 0.34 V or more at every corner and keeps gm2 at 1.86 mS at tt. The
Miller capacitors went from 0.7 pF to 0.85 pF, which gives 60.6 degrees at fast on the schematic and
leaves settling near 120 ns. Supply current rose from 0.46 mA to 0.56 mA.

**A share through the composite's middle node made the common-mode loop positive.** Joining the CMFB
shares to the lower node of the composite loads cascoded them as well and gave 64 to 68 dB of A0, but
the loop bench read T_cm at 10 Hz as -2709 at slow. The common-mode impedance at X1 had risen so far
that the inner loop through the tail's output conductance and Rf exceeded one. The shares stay on X1.

**The higher impedance at X1 made the inner common-mode loop stronger.** With the composite loads on
the 1.04 um tails, T_cm at 10 Hz read 5050 at slow, against 427 before. The measured T_cm is the CMFB
path divided by one less the inner positive loop, and a scratch copy with both tails replaced by ideal
current sources read 1662 at slow, so the inner loop stood near 0.7. The tail and the replica tail went
from 1.04 um to 2.08 um, which halves the tail's output conductance. A replica tail left at 1.04 um
would have cancelled more than the whole inner loop, but it follows VBP differently from the 2.08 um
tail over the corners and spread vocm from 586 to 600 mV across them, so both tails are 2.08 um. T_cm
now reads 1756, 3150 and 1073 at tt, slow and fast, and 2520 to 3929 over 20 seeds at slow, which puts
the inner loop near 0.5 at slow (loop bench on the schematic).

**The output common mode sat 14 mV low after the shares were lengthened.** The 2.08 um CMO diode and
shares need 5.1 to 5.9 uA of share current where the loads left about 4 uA, so the CMFB pair ran off
balance and vocm read 586 mV at slow. The loads went from 30 to 31 fingers per side, which puts vocm at
598 to 601 mV at the corners on the schematic.

**Start-up readings at hot crossings came in late.** ``make crossings`` on the composite loads found
release_low at 574.4 mV with ff transistors, wcs passives, 1.32 V and 95 C, and at 581.8 mV at tt with
95 C, and the start-up from VDD at 1.08 V at 563.3 and 584.2 mV there (limit 585 mV, OTA core extracted).
At the first crossing the outputs rise to VDD 1 us after the release, return 0.6 us later, and undershoot
to 574 mV at the 2 us reading before they settle at 599 mV half a microsecond later. The first stage's
higher impedance lets X1 swing further while VBN and CMG come up, and the CM loop then takes longer to
pull the outputs back. The earlier first stage read 598.0 to 602.8 mV at the same crossings. A VBP
bypass of 8 pF instead of 4 pF, tried in a scratch copy, read 607.4 mV for release_low and 582.6 mV for
the start-up at 1.08 V at the first crossing (``signoff sim`` with ``crossings/herd_passives.toml``,
OTA core extracted). It moves where the recovery's undershoot falls against the 2 us reading rather
than shortening the recovery, so it was not kept. No fix went in, and the cases stand in
``signoff/pending``.

**The differential margin at the fast corner sat just under 60 degrees after extraction.** With the
drawn composite loads, pm_dm read 59.9 degrees at fast and 59.6 degrees at fast with 1.08 V, and the
unselected strings of the other gains will cost a few more. The Rf lead capacitors went from 0.32 pF to
0.36 pF, which gives 63.0 and 62.6 degrees there and settles the tt step in 102 ns (loop and step benches,
OTA core extracted). With the lead capacitors joined to the middle of the Rf strings, as the
lead_cap_midpoint fault plants them, pm_dm reads 38.6 to 46.9 degrees, so the pm_dm row still catches
that slip.

**The higher open-loop gain moved the gain up by 0.6%.** The smaller loop-gain error left the gain at
4.05 at slow and 4.00 at fast with 1.08 V on the 7.2 um Rf trim segment (schematic). The segment is now 2.2 um,
which gives 3.9705 to 4.0291 over the 20 seeds at fast and at slow with the OTA core extracted, within
the project's 3.97 to 4.03 by under 0.001 at each end. The spread is the fixed 500 Ohm source against
the rppd corners and the seeds, so no trim can widen both margins.

**The local loop's devices moved the gain seeds out of the window.** The new devices change the
mismatch draws of every seed, and with the 2.2 um trim the 20 seeds at fast read down to 3.9695 with
the OTA core extracted (``signoff sim`` of step_short at fast and slow with 20 seeds, on the circuits
of commit e2b8988). The segment is now 2.44 um, which gives 3.9709 to 4.0292 in the same run on the
circuits of commit f9389f9.

Common-mode control
-------------------

The first stage has a local common-mode loop at X1 besides the CMFB. The figures in this section are
``signoff sim`` runs of the named benches on the schematic (``--schematic``) at the three corners,
in scratch copies of the circuits of commit 1a5e7a6 with the change that each paragraph describes.
The circuits that went in are those of commit 2bbeffe.

**The CMFB had no authority over X1.** The CMFB shares carry 3.6 of the 42 uA of each load, and the
composite loads left 440 kOhm of common-mode resistance at X1, so the inner loop through the tail's
output conductance and Rf passed one in some seeds with the summing nodes at 0.333 V. A local loop now
holds the X1 common mode. Two 2 MOhm rhigh strings average X1P and X1N at X1CM, a fifth of a driver
finger senses X1CM against a copy of the stage-2 load current, and half the difference steals from the
diode of six load fingers per side. The loop divides the common-mode resistance at X1 by about eight,
and T_cm at 10 Hz with the source at 0.27 V reads 229 to 286 over 20 seeds at slow, where it read
-49252 to 34288 before.

**Local fingers of 1.04 um and 2.08 um cost 4 to 5 dB of A0.** The first cut drove a plain driver-length
device on each side from X1CM. Its output conductance (2.8 uS at 9 uA for 2.08 um) doubled the
conductance on X1, and a0 read 60.3 dB at tt and 57.8 dB at fast with 1.08 V. The local fingers are
now composites like the loads.

**Composite fingers driven from X1CM carried any current.** With their gates on X1CM, the fingers'
current followed the difference between X1 and VBN over the corners, and at slow the CMFB shares ran out
of range (CMG at 0.04 V and the outputs at 667 mV). The X1CM voltage is now compared as a current, a
driver-length sense device against a PMOS copy of the stage-2 load density, so the local loop has no
reference of its own to disagree with the CMFB.

**A strong local loop left the start-up creeping.** At a local loop gain near 40 the tt overdrive
deviated by only 30 mV (with the start-up clamps removed), but T_cm fell to 22 at fast with 1.08 V,
the output common mode sat 5 to 15 mV off centre where the local loop's reference disagreed with the
CMFB, and the start-up from VDD read 448 to 555 mV at slow. The steal mirror is now half the error
diode, which puts the local loop gain near eight.

**X1CM lagged X1 after start-up.** The rhigh strings carry about 70 fF each to the substrate, and
after X1 overshot to 1.0 V at the release X1CM trailed it by up to 0.3 V for 0.3 us. The local loop
then pulled X1 too far, the outputs overshot to 0.99 V, and the start-up read 611 mV at slow and 95 C.
A first bypass of 50 fF slowed the midpoint further. Bypass capacitors of 0.2 pF from each X1 node to
X1CM make X1CM follow the X1 common mode, which also gained 2 degrees of pm_cm and cost 1.4 degrees of
pm_dm.

**The local fingers fell out of the replica's cancellation.** Fed from VBP, the six local fingers did
not follow the tail when the summing-node common mode moved it, so the raw inner loop grew from about
0.46 to about 6 at slow and the local loop only brought it back to 0.72 to 0.91 at gain 2's summing-node
common mode. With a scratch gain-2 network (8.5 Rf units) T_cm at 10 Hz was negative in 17 of 20 seeds
at slow. The local diode is now fed from VBC, the replica's copy in the CMFB, and the same scratch
network reads 127 to 265 over 20 seeds at tt, slow and fast.

**The VBC feed cost 2 degrees of pm_cm.** pm_cm at fast with 1.08 V read 47.4 degrees against 49.6
degrees with the VBP feed. A 1 pF capacitor on VBC and a 10 MOhm filter in front of the feed's gate
gave it back only in part (47.0 and 47.7 degrees), and larger divider lead capacitors (216 fF) gave 50.2
degrees but left the release from ground at 580 mV at slow. The Miller capacitors went from 0.85 pF to
0.95 pF and the X1CM bypass went in, which gives 52.4 degrees on the schematic. Settling at slow grew
from 114 to 122 ns.

**Injecting the CMFB at the error node cut pm_cm to 34 degrees.** A CMO finger pulling from the error
node would have given the outer loop its full DC gain through the local loop, but the path through VBL
lags near the CM crossover. It was not kept.

**The output common mode needed 2 mV of room at slow and 95 C.** Over 20 seeds the start-up reading at
slow and 95 C reached 613.2 mV with the output common mode centred at 600.5 mV, because the common mode
is still 4 to 9 mV into its recovery 2 us after the release. The local feed was narrowed from 7.4 um to
7.1 um, which centres the output common mode at 597 to 598 mV and gives 605.6 to 612.8 mV over the
seeds. With the OTA core extracted the same seeds read 604.8 to 616.9 mV, and the release from ground at
tt and 95 C reads 585.8 mV, so the two readings pull the centre in opposite directions and the
startup_hot_mismatch row stays open. Divider lead capacitors of 150 fF instead of 180 fF speed the
recovery at slow and 95 C (597.5 mV nominal), but they cost 4.2 degrees of pm_cm at fast with 1.08 V
and move the release from ground at tt and 95 C down to 589.6 mV, so they were not kept. The detector
of a starved CMO diode (Overdrive recovery) gave 601.3 to 611.6 mV over the seeds at slow and 95 C, but
it was not kept for its recovery from overdrive at slow.

Overdrive recovery
------------------

The overdrive bench (``benches/overdrive.sp``) holds the source at 0.3 V differential, three times full
scale, for 3 us and then steps it to -0.1 V. It reads the 0.1% recovery of the differential output, the
largest deviation of the output common mode from 600 mV from the end of the overdrive on, and the time
until the common mode stays within 15 mV of its final value. The figures below come from ``signoff sim
signoff/herd.toml overdrive`` at each corner, with the OTA core extracted and the other blocks as
schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential recovery
     - Common mode during the overdrive
     - Largest common-mode deviation after it
     - Common mode back within 15 mV
   * - tt
     - 126.7 ns
     - 637.7 mV
     - 276.7 mV
     - 501 ns
   * - slow
     - 214.4 ns
     - 562.5 mV
     - 360.1 mV
     - 932 ns
   * - fast
     - 141.7 ns
     - 713.3 mV
     - 223.4 mV
     - 296 ns

**The output common mode leaves its window by up to 360 mV after an overdrive.** The loop asks for
1.2 V of differential output, which the outputs cannot give, so the first stage saturates. The input
pair steers the whole 80 uA tail into the X1 node of the side whose output is low, and that node winds
up to 0.46 V at slow against 0.41 V in operation. Its driver sits in triode with the output near
ground. The other X1 node falls to 0.05 V, its driver cuts off, and that output rests at VDD. At fast
the two nodes sit at 0.31 V and 0.13 V against 0.28 V. The CM loop loses control here. It acts
only through the two CMFB fingers of each load, which cannot sink the tail's excess at the wound-up
node, while the other output is clipped at the supply, so CMG winds up by 70 mV at slow. At fast the
start-up clamp XMSUN also conducts from SENSE into the low output (0.15 V) at 95 C and pulls SENSE
about 60 mV below half the output common mode, so the loop holds the common mode at 713 mV.

At the end of the overdrive the two X1 nodes do not return together. At slow the wound-up node falls
first, its output rises at the 150 uA of its PMOS load while the other output waits for its X1 node to
climb by 0.36 V, and the common mode reaches 960 mV within 50 ns (943 mV on the schematic). The
capacitive sense divider passes only 1/15 of so fast a step to SENSE, so the CM loop removes the rest at
the pace of the divider's lag zero (Rtop x Ctop, 0.2 to 0.3 us), which sets the 932 ns at slow. The node
voltages come from schematic runs of the same source with the X1, CMG and CMFB nodes saved.

Three changes around the CMFB were tried on the schematic with a 6 us overdrive, where the unchanged
circuit deviates by 343 mV at slow and 204 mV at fast. Without the start-up clamps the common mode held
605 mV through the overdrive at fast, but the wound-up X1 node then came back last and the common mode
fell to 370 mV at the release, a deviation of 230 mV. With CMG held at its operating voltage by a fixed
source, the CM loop open, the deviation at fast fell to 64 mV. With the loop closed and CMG held within
30 mV of its operating voltage by an ideal clamp, the deviation was 253 mV at slow and 277 mV at fast,
so bounding the CMFB's wind-up does not bound the excursion. Its source is the X1 excursion that the
first stage allows. The bias mirror and the feedback network have no handle on X1, and a clamp across Rf
would have to pass less than 1 nA at the 0.52 V that a full-scale output puts across it at fast and 95 C
while carrying about 10 uA below 0.8 V at slow and -40 C, which the spread of sg13_lv thresholds does
not allow. The bound belongs in the first stage, which must hold each X1 node within about 0.1 V of its
operating voltage while it saturates, without adding conductance at X1 in operation. Until it does, the
overdrive_cm row is missed at every corner, while overdrive_settle and overdrive_cm_settle are met.

**The composite loads made the overdrive worse.** With the first stage of higher gain the common mode
deviates by 503 mV at tt, 469 mV at slow and 384 mV at fast after the overdrive, and the differential
output recovers in 246, 378 and 277 ns (overdrive bench, OTA core extracted). At tt the low X1 node sits
at 0.11 V and the high one at 0.48 V during the overdrive, and CMG has wound up from 0.33 V to 0.39 V. At
the release the high node falls to 0.18 V within 60 ns, its output rises to VDD at the 200 uA of its
PMOS load, and the other output falls only as fast as its X1 node climbs back to 0.40 V, so the common
mode reaches 1.10 V. CMG then falls to 0.1 V, and the CMFB shares, under a tenth of the load current,
lift the X1 nodes back in about 250 ns. Two further changes were tried on the schematic (``signoff sim``
of the overdrive bench in a scratch copy). Shares of four fingers with 28 load fingers, so that the
CMFB carries twice the current, left the deviation at 340 to 467 mV, cut pm_cm at fast with 1.08 V to
44.2 degrees and turned T_cm negative at slow, so they were not kept. An ideal diode that holds each X1
node above 0.25 V, used only to find the mechanism, brought the deviation at tt to 212 mV and the
differential recovery to 127 ns. A clamp that a transistor can make there would have to carry the load's
39 uA within 0.15 V of the operating point while passing less than about 30 nA at it, so that it adds
under 1 uS to X1, which a subthreshold device cannot do. The overdrive_cm row stays open in
``signoff/pending``.

**The local common-mode loop bounds the X1 common mode but not the CMFB's wind-up.** With the local
loop at X1 the overdrive deviates by 340 mV at fast, 455 mV at tt and 459 mV at slow (overdrive bench on
the schematic, commit 2bbeffe), against 384 to 503 mV before. Three further attempts were run in scratch
copies on the schematic, all with the local loop in place:

- The start-up clamps removed and a local loop gain near 40: the deviation fell to 30 mV at tt, 162 mV
  at slow and 149 mV at fast, so the clamps' conduction into the low output is most of the tt and fast
  deviation. Without the clamps the start-up from VDD read 448 to 477 mV at slow.
- The clamps replaced by a detector that drains SENSE only while the CMO diode is starved: 137 to 157
  mV at tt and 194 to 220 mV at fast, but 425 to 443 mV at slow. At slow the detector fired at the
  release, pulled SENSE below REF, and the recovery took 598 ns differential and 1228 ns common mode
  against 500 ns and 1000 ns. A 50 to 100 fF delay on the detector met both recovery rows but left the
  start-up from VDD at 576 to 590 mV at slow, so the clamps stayed.
- A limit on the CMO current at 1.6 times its share, against the CMFB's wind-up at slow (CMG rises from
  0.39 V to 0.48 V, because the clipped outputs sit at VDD/2 = 0.54 V): 52 mV at slow, but the release
  from ground read 130 to 580 mV and the start-up from VDD 173 to 547 mV, because the same limit takes
  away the authority that a real low common mode needs.

The overdrive_cm row stays open. At slow the deviation comes from the CMFB's wind-up while both
outputs are clipped, and a bound on it has to tell an overload from a start-up, which a static limit
cannot.

Benches
-------

**The start-up switch could not hold the outputs.** A 20 um PMOS held the outputs at VDD only until
IBIAS arrived, after which the second-stage drivers pulled them to 0.33 to 0.84 V before the release. The
step bench now releases the outputs as IBIAS starts.

**The settling time depended on the time step.** With a fixed 1 ns maximum step over the whole run, the
Gear integration moved a 0.77 mV undershoot across the 0.80 mV band, and the settling read 93 ns where
finer steps read 77.6 ns. The step bench now takes 1 ns points only from the step onwards.

**CI spent half of its simulation time in the step bench's seeds.** ``signoff run`` ran the step bench
64 times (the three corners, the low-supply crossing and 20 seeds at each corner for vocm_mismatch and
gain_mismatch), and each run spent most of its time in the 20 us supply ramp and the held start-up. The
seed rows read only the output common mode and the gain, so they now run ``benches/step_short.sp``,
which ramps the supply in 1 us with the bias present, as the powerup bench does, and steps the source
from 3.5 us. It keeps the step bench's start-up switches, held off, so that the outputs carry the same
load and each seed draws the same mismatch. Without mismatch it reads the same gain to five digits and
the same output common mode within 0.6 mV at every corner, and over three seeds at slow the gain agreed
to five digits while the common mode read up to 0.7 mV nearer 600 mV. The step bench reads its
zero-input level 2.5 us after the release, before the common mode at slow has settled its last
millivolt. Over 20 seeds at slow the short bench gives 4.0258 to 4.0345, the range that the step bench
gave in the CI run of 7bfde73 (``signoff sim`` of both benches, OTA core extracted). The start-up rows
keep the full step bench at each corner. The system bench now holds each gain level for 1 us
instead of 2 us, which shortens its run by 2 us but saves only 2% of its time, since the time goes into
the calibration's clock edges.

The table gives the CPU time of one run at one corner (``/usr/bin/time signoff sim signoff/herd.toml
BENCH --corner CORNER --samples 0 -j 1``, OTA core extracted, tt unless named) and the runs of each bench
in ``signoff run signoff/herd.toml``, faults included.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time of one run
     - Runs before
     - Runs now
   * - step
     - 39 s at tt and fast, 93 s at slow
     - 64
     - 4
   * - step_short
     - 8.4 s at tt, 12.4 s at slow, 7.7 s at fast
     - 0
     - 60
   * - system
     - 60.7 s at tt (59.5 s with the shorter gain levels), 68.1 s at slow
     - 63
     - 63
   * - model
     - 43 s, 59 s with the step refit
     - 6
     - 6
   * - overdrive
     - 34 s at tt, 43 s at slow, 33 s at fast
     - 0
     - 3
   * - loop
     - 10.5 s
     - 7
     - 7
   * - thd
     - 35.7 s
     - 2
     - 2
   * - release_low
     - 20.8 s
     - 3
     - 3
   * - cmstep
     - 12.2 s
     - 3
     - 3
   * - powerup
     - 7.4 s
     - 3
     - 3
   * - noise
     - 5.1 s
     - 3
     - 3
   * - logic
     - 54.9 s
     - 2
     - 2
   * - flow
     - 46.5 s
     - 1
     - 1

This adds up to about 8300 s of CPU time before and 5600 s now. The CI run of 7bfde73 took 29 minutes
of wall time in ``signoff run signoff/herd.toml`` on 8 cores, 1.7 times the 17 minutes that the CPU time
alone would need, so the same run should now take about 20 minutes and the whole CI run about 23. The
system bench is now 70% of the simulation time.

Layout
------

``layout/herd_ota.py`` draws the core row by row with the kit's PCells. The placement of each group, the
Metal2 track of each net in a row and the Metal3 and Metal4 wires between the rows are written in the
script, and the input pair's axis at x = 0 is the mirror axis of every differential pair. Sizes come
from the four circuit files, and the script stops when a device is not drawn exactly once, when a device
that it names is missing from the netlist, when a riser misses its track, and when a port is not
labelled.

The stage-1 loads take the bottom of the core. Seven NMOS rows hold the 8 um lower devices. Rows 0 to 5
hold, from the outer end of each half row, a dummy finger, the lower halves of the VBN diode (rows 0 to
3) or of the CMFB tail mirror (rows 4 and 5), three load fingers and one finger of the local share at
the axis, so that the mirror devices have the loads' neighbours. Row 6 holds seven load fingers a side.
One row above them holds the 16 um upper devices, from the outside in the VBL diode, the VBN diode, the
CMFB tail mirror, the main loads and the local share. XMLOADP, XMCASP, XMLOCLP and XMLOCUP lie left of
the axis and their partners right of it, so each internal node (lp, ln, llp, lln) has one Metal3 riser
from the lower rows to the upper row's source track, and one VBL riser on the axis joins the gates of
the local share in all eight rows. The local share's upper fingers end each half row with a source,
which keeps the X1 drains 3.7 um apart at the axis. The inner nodes of the bias composites (vbnl, vbcl,
vbll) are jogged out to their own risers and joined across the axis in Metal4. The main tail is split
over two PMOS rows in one well, the lower row also holding the replica tail, the CMFB tail and its VBC
diode in mirrored halves.

The row above the stage-1 loads holds the rest of the local common-mode loop. The lower halves of the
VBL diode stand at its ends, below the diode's upper fingers, and the error diode, the sense device and
the steal device (XMXERR, XMXSEN, XMXSTL) stand on the axis. Above that row the two rhigh strings stand
in quarter segments, 32 a side at a 1.6 um pitch, mirrored about the axis. Each string begins at its
outer end with a Metal3 drop from its X1 drain track, and the two strings meet on the axis, where a
Metal3 drop takes X1CM to the gate of XMXSEN. The bypass capacitors XCX1P and XCX1N stand over the
inner ends of the strings, mirrored about the axis. Their X1CM plates are joined across the axis on that
drop, and their top plates reach the X1 risers by 0.4 um of Metal4. The feed and reference devices of
the loop (XMXFEED, XMXREF) stand at the left end of the lower source row in its well, the feed next to
the VBC diode, whose gate line it joins, and their drains run down the left edge to the VBL gate line
and to the error diode.

The device footprints (the PCell boxes that ``make area`` sums) fill 54% of the core's 139.6 um by 266.1
um bounding box (37153 um2), with the four 2.5 pF capacitors drawn over the CMFB dividers. The strings
and the local row added 24 um to the height, the three VBL fingers at each end of the upper row added
1.5 um to the width, and the 25.2 um Miller capacitors 0.5 um more.

**LVS refused the schematic's wire loads.** herd_ota held the estimated wire loads XWIREP and XWIREN
(cparasitic), ideal capacitors that no layout can contain. They were removed from ``circuits/herd_ota.sp``,
since the extracted netlist carries the real wiring.

**The kit's PMOS PCells left pSD notches between pieces.** Each PCell draws pSD 0.18 um beyond its
Activ, so two pieces 0.6 um apart leave a 0.24 um gap against the 0.31 um of pSD.b. The script draws
one pSD box over each piece that reaches 0.3 um past its sides, so that neighbouring pieces merge.
Groups of one row that are not packed together must then stand at least 0.91 um apart. The replica
tail at 0.8 um from the main tail left 0.2 um of pSD (pSD.b), and it now sits in the same mirrored group.

**The input pair broke LU.a.** Its 25.5 um fingers put the top of the well more than 20 um from the tap
strip below it. The pair's row has vertical well ties at both ends and on the axis, and each replica
well has one at each end. The layout fault ``layout_tall_well_ties`` draws dummies in place of the
replica's ties, and drc catches it.

**Vertical well ties made illegal contact bars.** An ntap1 PCell drawn tall fills its strip with contact
bars, and where it overlapped the tap strip the contacts of the two PCells merged into odd shapes
(CntB.a, CntB.b). The vertical tie is a turned ntap1 that abuts the tap strip, joined to it by a Metal1
patch. With 27.5 um fingers the turned tie's Metal1 began 0.16 um above the strip's, and a patch
narrower than the tie left notches (M1.b), so the patch now has the tie's exact width.

**Two tracks over a 1 um finger came 0.01 um apart.** The 0.39 um wires and via pads of the earlier
script did not fit a source and a drain track over one finger. Wires are now 0.28 um, wide enough to
enclose a via on both axes, so Metal2 carries no pads, and each row gives the track of each net as a
height over the devices. The tracks of a 1 um finger sit 0.52 um apart (0.24 um of space), and
``tests/test_layout_rows.py`` runs the kit's DRC on such a device with its source off the bulk. A via on
a single strip has its wire stretched to 0.52 um for the 0.144 um2 of M2.d.

**One track across a row joined far pieces.** The SENSE drains of the two start-up clamps were first
merged into one Metal2 run across the drivers, where it came within 0.1 um of the CMG gate line. A run
now stops where a wire of another net lies within a track pitch, and the script checks the spacing of
every Metal2 to Metal4 wire of different nets before it writes the GDS. A run does join pieces of one
net at one height with nothing between them: the VBC gate line of the lower source row runs across the
axis and joins the two halves of the VBC diode, the CMFB tail and the power-up source.

**Mirrored pieces with an odd finger count were not mirrored.** The N-side clamp of one finger had its
drain on the left like the P side, so the SENSE riser met its source and LVS found a floating drain.
A piece right of the axis is now drawn with a mirrored PCell and its strips counted from the right. A
piece named mirrored in the left half is drawn plain in the right half.

**The two halves of a side-by-side group were left apart.** The CMFB tail is split around the main
tail, and each half reached only its own sense or reference well. LVS showed two extra nets, and a
Metal4 line now joins the halves of CTAIL over the source rows. The inner nodes vbnl and vbcl of the
bias composites, whose halves sit at the two ends of the load rows, are joined the same way.

**A divider strap shorted REF to VSS.** The Metal1 strap that joins the reference arm to its lower
arm on the N side took the wrong end and ran over eight segments to VSS, and LVS counted one capacitor
and one resistor class too few. The straps between arms are now a table of arm ends.

**Two crossings of one net made overlapping vias.** In a trial with 4 um load fingers, the gate line
of the loads and that of the 3.77 um CMFB tail mirror in the same row came 0.23 um apart, and the VBN
riser got a Via2 on each (V2.b). Where two crossings of a net lie within 0.41 um the script now draws
one via.

**Stacked PMOS rows read as separate wells.** The rows of stage-2 loads left 0.65 um of PWell between
their wells, which the deck counts as wells of different nets (NW.b1, NBL.c, NBL.d). One NWell box now
covers the four rows. The two source rows have different widths, and a box that stopped at the upper
row's tap left a notch beside that row's own well (NBL.b). The box over the source rows now
reaches the top of the upper row's well.

**The larger Miller capacitors did not fit the side columns.** At 23.8 um they would have stood 0.2 um
from the 2.5 pF sense capacitors (MIM.b asks for 0.6 um), and their top-plate islands would have
reached the small sense capacitors above them. The side columns moved out by 2.2 um, the small capacitors moved up
by 2.2 um, and the risers to the plates now end at the plates' Via4 points that the script returns.

**The X1 risers met the replica string.** The longer CMFB shares moved the X1 risers 1 um outward, to
0.2 um from the Metal3 drop of RTAIL at the replica resistor. The replica string moved 1 um left, and the
script's spacing check guards the gap.

**The extracted wiring cost 7 degrees of pm_dm and 17 degrees of pm_cm at the fast corner.** In the
first routing the X1P and X1N rails ran side by side through five interleaved load rows and out to lanes
at the left edge (350 fF on each X1 node, 118 fF between them). X1P now lies left of the axis and X1N
right of it, each first-stage output has a single drain track in the upper load row and one riser
through the rows above it, and the outputs and VBP have risers of their own at least 7 um from the X1
risers. In the netlist that ``signoff run signoff/herd_ota.toml`` extracts, each X1 node carries 65 fF
of wiring, of which 0.6 fF lies to the other X1 node, 18 fF to VBN (mostly the upper row's gate line
over its drain strips) and 14 fF to lp or ln.

**The outputs coupled into VBP inside the stage-2 PMOS loads.** pm_cm at the fast corner was 52.0
degrees on the schematic and 43.7 extracted, while pm_dm held 57.3 (loop bench at fast). About 18 fF ran
from each output to VBP, most of it between the Metal2 drain track and the Metal2 gate line of every
load unit. Each row of stage-2 loads now has a VDD track between its drain track and its VBP gate line,
and the VBP risers stand 17 um from the output risers. With 80 load units on each side the extracted
coupling from each output to VBP is 8.9 fF.

Before the local common-mode loop was drawn, the extracted core cost at most 0.6 degrees of pm_dm and
1.3 degrees of pm_cm against the schematic (``signoff sim signoff/herd.toml loop --corner tt -j 3`` and
``--corner fast``, with and without ``--schematic``; the fast run includes the 1.08 V crossing; these
runs had the earlier 0.32 pF Rf lead capacitors):

============== ============ ============ ============ ============ ========== ==========
corner         pm_dm sch.   pm_dm ext.   pm_cm sch.   pm_cm ext.   A0 sch.    A0 ext.
============== ============ ============ ============ ============ ========== ==========
tt             68.2         67.8         61.3         60.3         64.5 dB    64.5 dB
fast           60.5         59.9         51.4         50.1         62.3 dB    62.3 dB
fast, 1.08 V   60.2         59.6         50.0         49.0         61.7 dB    61.7 dB
============== ============ ============ ============ ============ ========== ==========

**The feed devices' well left a notch in the buried layer.** XMXFEED and XMXREF first stood beside the
tail row, where the 7.7 um finger of XMXFEED rose 3.7 um above the tail row's well. The deck grows
nBuLay from the NWell shrunk by 1.5 um, and the L-shaped well left a notch narrower than 1.5 um
(NBL.b). The two devices now stand beside the lower source row, under the one rectangular well box
that ends at the tail row's top.

**The reference's gate line met the tail row's rail.** Beside the lower source row, the VBP gate line of
the 4.8 um XMXREF came 0.16 um below the tail row's Metal2 VDD rail, and the script's spacing check
stopped. The tail row's rail now starts at x = -50 um, clear of the two devices, and reaches the VDD
riser on the right only.

**The CMERR drop met the VBC diode's drop.** With the two devices centred at x = -50 um, the CMERR riser
from the drain of XMXREF ran 0.1 um from the Metal3 drop of the VBC diode in the source row. The pair
moved out to x = -55 um.

With the local loop drawn, the extracted core costs at most 0.6 degrees of pm_dm and 1.7 degrees of
pm_cm against the schematic (``signoff sim signoff/herd.toml loop --corner tt -j 2`` and ``--corner
fast -j 2``, with and without ``--schematic``; each run includes the 1.08 V crossing):

============== ============ ============ ============ ============ ========== ==========
corner         pm_dm sch.   pm_dm ext.   pm_cm sch.   pm_cm ext.   A0 sch.    A0 ext.
============== ============ ============ ============ ============ ========== ==========
tt             71.5         71.0         62.1         60.7         63.9 dB    63.9 dB
tt, 1.08 V     71.0         70.5         61.1         59.8         63.6 dB    63.6 dB
fast           63.5         62.9         52.3         50.6         61.5 dB    61.5 dB
fast, 1.08 V   63.1         62.5         51.0         49.5         60.9 dB    60.9 dB
============== ============ ============ ============ ============ ========== ==========

In the netlist that ``signoff run signoff/herd_ota.toml`` extracts, each X1 node carries 69 fF of wiring,
of which 3.7 fF lies to VBL and 0.6 fF to the other X1 node, against 65 fF before the local loop. VBL
carries 157 fF of wiring, 116 fF of it to VSS, and CMERR 11 fF. The same run settles the step in 117 ns
at the fast corner (spec row settle, at most 250 ns).

With the 0.2 pF X1 bypass capacitors, XMXFEED on VBC and the 0.95 pF Miller capacitors drawn, the
extracted core costs at most 0.5 degrees of pm_dm and 1.3 degrees of pm_cm against the schematic
(``signoff sim signoff/herd.toml loop --corner tt -j 2`` and ``--corner fast -j 2``, with and without
``--schematic``; each run includes the 1.08 V crossing, and ``--corner tt,fast --at vdd=1.08 -j 2`` gave
the same 1.08 V figures):

============== ============ ============ ============ ============ ========== ==========
corner         pm_dm sch.   pm_dm ext.   pm_cm sch.   pm_cm ext.   A0 sch.    A0 ext.
============== ============ ============ ============ ============ ========== ==========
tt             72.1         71.7         64.2         63.1         63.6 dB    63.7 dB
tt, 1.08 V     71.7         71.3         63.3         62.2         63.3 dB    63.3 dB
fast           64.5         64.0         53.6         52.3         61.3 dB    61.3 dB
fast, 1.08 V   64.2         63.7         52.4         51.2         60.7 dB    60.7 dB
============== ============ ============ ============ ============ ========== ==========

**The core's own step bench found no bias block.** signoff drops a deck's own copies of the listed cells,
and ``herd_ota.toml`` lists herd_ota alone, so ``benches/ota_step.sp`` includes the bias, trim DAC,
comparator and switch files itself.

**Extraction makes the system bench four to five times slower.** One system run at tt without mismatch
took 68 s with herd_ota extracted and 15 s on the schematic (``signoff sim signoff/herd.toml system
--corner tt --samples 0 -j 3``, with and without ``--schematic``). This stays under the 2 minutes that a
run may take. With the earlier layout and its 3 to 1 ratio, the whole CI run took 17 min 50 s.

Trim DAC
--------

**The DAC zero sat between two codes.** A 6-bit binary-weighted DAC that steers every bit to one side or
the other gives I(X1P) - I(X1N) = (2 code - 63) Iu, so an amplifier with no offset was trimmed to a tie
between codes 31 and 32 and kept half an LSB (0.19 mV at the source) after DONE. A permanent unit cell
into X1N moves the zero to code 32.

**The half-LSB cell acted in reset.** Steered by DONE, the cell was on while RST_N held the mid code,
so the offset before trim read half an LSB (0.2 mV) with a perfectly matched amplifier. The cell is now
steered by SHORT and acts only during the search.

**One long device per cell tracked the bias poorly.** A single 7.6 um long unit device gave 0.88 to 1.24
times its nominal current over process and temperature against the 1.04 um bias diode. Each cell is now a
stack of six 1.04 um segments, which gives 0.93 to 1.09 times nominal and hardly moves with temperature.

Input switches
--------------

**A full-scale source moved the trim by one code.** With the source held at 0.1 V differential during
the search, seed 9 of 20 held code 34 instead of 33 and ended at -0.37 mV instead of +0.04 mV. The 39 Ohm
SW_SHORT left 3.75 mV at the pins, and the closed-loop preset put four times that on the output, so each
open-loop ramp started 15 mV off. Widening SW_SUM from 605 to 150 Ohm changed no code. SW_SHORT is now
10 Ohm, and the 20 seeds hold the same codes as with a silent source.

Comparator
----------

**The comparator remembered its last decision.** With a NAND SR latch on the StrongARM outputs, 4 of 13
decisions at 1 mV followed the previous result, because the held state loaded the two latch nodes
unequally. The SR latch is now a NOR latch driven through equal inverters, and the hysteresis is below the
0.4 mV resolution of the test ramp.

Trim logic and co-simulation
----------------------------

**vlnggen built a library with no name.** It names the library after the first argument that ends in
``.v``, so SystemVerilog sources gave a hidden ``.so`` file. ``logic/build.sh`` copies the sources under
``.v`` names and passes ``--default-language 1800-2017``.

**A missing measure window read as zero.** When a system run stopped early, ``meas avg`` over a window
past its end returned 0 instead of failing, and the gain printed as 0. Every measure is now preset, and a
``find`` at the end of each window shows that the run got there before a figure is printed.

**The trim search released its reset straight from RST_N.** RST_N comes from the system with no relation
to CLK, so a release close to a rising edge could leave some flops in reset and others running. The SAR
now takes RST_N through two flops: assertion still clears every flop at once, and the release reaches
the search two cycles later. DONE now rises at the 22nd rising edge after RST_N rises, and the system
bench reads the held code and the gain 2 us later than before.

**A full-scale source still moves a decision near a code boundary.** With the model at its tt fit, a
0.1 V source held through the search and an offset 0.1 LSB from a boundary, the logic bench holds the
neighbouring code (``signoff sim signoff/herd.toml logic`` on commit 7d6576e, model only). The 1 mV
that SW_SHORT leaves at the pins reaches the output four times over in the closed-loop preset, and
the half-cycle open-loop ramp does not always overcome it. The search ends at
-0.6 LSB (-0.24 mV at the source) instead of +0.4 LSB, inside the 0.6 mV of the offset_fullscale_source
row, so no fix went in. The case stays in the logic bench as a listed miss.

Real-number model
-----------------

**The model's 1 MHz distortion was 20 dB too high.** The compression fitted from the closed-loop chord
gains at 0.4 V and 0.6 V was first applied to the stage output, which scales the gain-bandwidth as well,
and the 1 MHz sine gave -62.6 dBc against -82.3 dBc from the transistors. The loss of DC gain at large
swing comes from the output conductance, so the model now lets the first stage's loss grow with the
swing and leaves the gain-bandwidth to Cc. The same fit then gives -87.4 dBc.

**The model's 0.1% settling sat on a later crossing than the transistors' at fast.** The loop fit (two
poles, a zero and a delay up to six times the crossover) put the model's second overshoot at 0.104% of
the step against the transistors' 0.086%, so the model left the 0.8 mV band one ring later and
model_settle read 14.3% against 15%. A fit of the loop gain in frequency does not weigh the late
ringing, which sits near the band and decides which crossing is the last. The fit now takes the loop
fit as its start and fits the second pole, the zero and the input pole to the transistors' small step
of the same transient (the source from -0.15 V to -0.1 V, 0.2 V at the output), for each delay of the
model's 0.1 ns grid within 0.3 ns of the loop fit's, while A0 and the gain-bandwidth stay those of the
loop. The step error is weighed relative to its size down to 0.03% of the step, so that the ringing
near the band counts as much as the overshoot. A Python copy of the model's state update steps the loop
for the fit, and a test holds it to the Icarus model within 1 uV.

**A fit to the full-scale step made the comparison circular.** The first version of the step refit
took the 0.8 Vpp step itself, which the model bench then compares with the model, and read -0.03 to
0.35% at the corners (CI run of a4bf35c). The fit now uses the small step, and the full-scale step stays out of it, so that
model_settle compares a prediction with the transistors. The model bench (``signoff sim
signoff/herd.toml model``, OTA core extracted, composite first-stage loads) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - settle_error_pct
   * - tt
     - 98.8 ns
     - 101.8 ns
     - -2.91
   * - slow
     - 113.8 ns
     - 114.0 ns
     - -0.17
   * - fast
     - 122.7 ns
     - 116.6 ns
     - 5.25

On the schematic at slow the loop fit leaves 5.1% rms error, above the fit's own bound, and the model
bench stops there. The extracted core, which CI and ``make model`` use, fits within the bound.

**The ringing fit carried a simplex search of its own.** It now calls SciPy's Nelder-Mead search
(``scipy.optimize.minimize``) from the same start with the same 5% first steps and a cap of 300
iterations. Each search ends when the simplex has shrunk to 1e-6 in the log of each frequency and
1e-12 in the cost. SciPy's search also contracts outside the simplex, so its steps differ, but the fit
lands on the same point. The signoff sim of the model bench at tt, OTA core extracted, on commit
1284346 (the old search) and the signoff sim of the model bench at tt, OTA core extracted, on commit
6166fdd (SciPy's search) simulated identical loop and transient tables, and their ``herd_params.vh``
read:

================ ================ ================ ==========
Parameter        Commit 1284346   Commit 6166fdd   Change
================ ================ ================ ==========
A0               1674.10758       1674.10758       0
P1_HZ            44562.1707       44562.1707       0
P2_HZ            10974974.9       10974978.8       +0.36 ppm
Z_HZ             18626263.8       18626267.3       +0.19 ppm
DELAY_NS         1.6              1.6              0
INPUT_POLE_HZ    15658741.8       15658742.5       +0.04 ppm
RF_OHM           34852.3448       34852.3448       0
RIN_OHM          8181.51013       8181.51013       0
SLEW_V_PER_US    42.5467333       42.5467333       0
SWING_V          1.1              1.1              0
COMPRESSION      0.181022851      0.181022851      0
LSB_V            0.000315921956   0.000315921956   0
BIT0_LSB         1.00123602       1.00123602       0
BIT1_LSB         2.00197384       2.00197384       0
BIT2_LSB         4.00266284       4.00266284       0
BIT3_LSB         8.00470107       8.00470107       0
BIT4_LSB         16.0059312       16.0059312       0
BIT5_LSB         32.0010871       32.0010871       0
VOCM_V           0.600443682      0.600443682      0
IDD_A            0.000560168781   0.000560168781   0
================ ================ ================ ==========

Only the three frequencies that the search refits moved, by less than 0.4 ppm, where the fit's own
known-answer tests allow 2% on the second pole and 3% on the zero and the input pole. The ringing cost
reads 0.010362 in both runs. The model settles in 98.83 ns against the transistors' 101.8 ns in both,
so model_settle reads -2.91% before and after (model against the extracted OTA core).

**The logic bench ran the model on an old loop fit.** The defaults of ``herd_model.sv`` were the loop
fit from before the composite loads (A0 559, P1 154 kHz, 0.46 mA), and the logic bench ran on them,
while the model bench's fit at tt gives A0 1674, P1 44.6 kHz and 0.56 mA. The fitted parameters now
have no defaults, so an instance without a fit fails to elaborate. ``make model-defaults`` runs the
model bench at tt and copies its ``herd_params.vh`` into the committed ``model/herd_params_tt.vh``,
whose first lines name the run, and the logic bench includes that file. Run it again and commit the
file whenever a circuit change moves the fit. The present file comes from the signoff sim of the model
bench at tt, OTA core extracted, on commit 488de07, which gives the same fit as commit 6166fdd above.

On that fit the logic bench (``signoff sim signoff/herd.toml logic`` on commit 7d6576e, model only)
passes every case except its listed miss, which still holds code 12 where 11 leaves the least offset.
The old defaults (``logic/run.sh`` on commit 488de07) gave the same codes in every case:

=========================================== ================ ================
Logic bench figure                          Old defaults     Fit at tt
=========================================== ================ ================
LSB at the source                           0.3967 mV        0.3946 mV
Gain read by the bench                      4.0047           4.0023
Listed miss, residual after code 12         -0.6001 LSB      -0.5986 LSB
Listed miss, residual expected at code 11   +0.4000 LSB      +0.4009 LSB
=========================================== ================ ================
