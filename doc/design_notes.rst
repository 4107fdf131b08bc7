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

The open-loop gain is still short of the plan's budget (57.3 dB at tt and 54.4 dB at fast against 60 dB
at fast). sg13_lv NMOS devices give a gm/gds of only 35 to 45 even at 8 um at the drain voltage that
the first stage allows. A longer second-stage driver (2.08 um at the same width) was also tried. It raised the loaded gain by only
0.1 dB, because Rf loads the output with about 40 uS, and it cost 6 degrees of differential margin, so it
was not kept. This is listed in ``signoff/pending``.

Benches
-------

**The start-up switch could not hold the outputs.** A 20 um PMOS held the outputs at VDD only until
IBIAS arrived, after which the second-stage drivers pulled them to 0.33 to 0.84 V before the release. The
step bench now releases the outputs as IBIAS starts.

**The settling time depended on the time step.** With a fixed 1 ns maximum step over the whole run, the
Gear integration moved a 0.77 mV undershoot across the 0.80 mV band, and the settling read 93 ns where
finer steps read 77.6 ns. The step bench now takes 1 ns points only from the step onwards.

Layout
------

``layout/herd_ota.py`` draws the core row by row with the kit's PCells. The placement of each group, the
Metal2 track of each net in a row and the Metal3 and Metal4 wires between the rows are written in the
script, and the input pair's axis at x = 0 is the mirror axis of every differential pair. Sizes come
from the four circuit files, and the script stops when a device is not drawn exactly once, when a device
that it names is missing from the netlist, when a riser misses its track, and when a port is not
labelled. The device footprints (the PCell boxes that ``make area`` sums) fill 57% of the core's
bounding box, with the four 2.5 pF capacitors drawn over the CMFB dividers. The row above the stage-1
loads is kept free for a further mirrored group on X1P and X1N. A trial with a cross-coupled pair of 4
um NMOS devices there took seven lines (the pair, the row, the riser and the two gate lines) and passed
DRC and LVS.

**LVS refused the schematic's wire loads.** herd_ota held the estimated wire loads XWIREP and XWIREN
(cparasitic), ideal capacitors that no layout can contain. They were removed from ``circuits/herd_ota.sp``,
since the extracted netlist carries the real wiring.

**The kit's PMOS PCells left pSD notches between pieces.** Each PCell draws pSD 0.18 um beyond its
Activ, so two pieces 0.6 um apart leave a 0.24 um gap against the 0.31 um of pSD.b. The script draws
one pSD box over each piece that reaches 0.3 um past its sides, so that neighbouring pieces merge.
Groups of one row that are not packed together must then stand at least 0.91 um apart. The replica
tail at 0.8 um from the main tail left 0.2 um of pSD (pSD.b), and it now sits 1.3 um away.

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
every Metal2 to Metal4 wire of different nets before it writes the GDS.

**Mirrored pieces with an odd finger count were not mirrored.** The N-side clamp of one finger had its
drain on the left like the P side, so the SENSE riser met its source and LVS found a floating drain.
A piece right of the axis is now drawn with a mirrored PCell and its strips counted from the right.

**The two halves of a side-by-side group were left apart.** The CMFB tail is split around the main
tail, and each half reached only its own sense or reference well. The VBC mirror of the CMFB tail sits
at both ends of the load rows, with the same result. LVS showed two extra nets, and Metal4 lines now
join the halves of CTAIL and VBC over the tail row.

**A divider strap shorted REF to VSS.** The Metal1 strap that joins the reference arm to its lower
arm on the N side took the wrong end and ran over eight segments to VSS, and LVS counted one capacitor
and one resistor class too few. The straps between arms are now a table of arm ends.

**Two crossings of one net made overlapping vias.** In a trial with 4 um load fingers, the gate line
of the loads and that of the 3.77 um CMFB tail mirror in the same row came 0.23 um apart, and the VBN
riser got a Via2 on each (V2.b). Where two crossings of a net lie within 0.41 um the script now draws
one via.

**Stacked PMOS rows read as separate wells.** The three rows of stage-2 loads left 0.65 um of PWell
between their wells, which the deck counts as wells of different nets (NW.b1, NBL.c, NBL.d). One NWell
box now covers the three rows.

**A trunk beside a capacitor plate broke M5.f.** The kit asks for 0.6 um beside Metal5 wider than 5 um
over a run of 10 um. Metal5 now carries only the plates, their tabs and the TopVia1 islands, which stand
1.3 um clear of the plates.

**The extracted wiring cost 7 degrees of pm_dm and 17 degrees of pm_cm at the fast corner.** In the
first routing the X1P and X1N rails ran side by side through five interleaved load rows and out to lanes
at the left edge (350 fF on each X1 node, 118 fF between them). In every row X1P now lies left of the
axis and X1N right of it, each first-stage output has one riser through the rows, and the outputs and
VBP have risers of their own at least 7 um from the X1 risers. In the netlist that ``signoff run
signoff/herd_ota.toml`` extracts, each X1 node carries 61 fF of wiring, of which 1.9 fF lies to the
other X1 node.

**The outputs coupled into VBP inside the stage-2 PMOS loads.** pm_cm at the fast corner was 52.0
degrees on the schematic and 43.7 extracted, while pm_dm held 57.3 (loop bench at fast). About 18 fF ran
from each output to VBP, most of it between the Metal2 drain track and the Metal2 gate line of every
load unit. Each row of stage-2 loads now has a VDD track between its drain track and its VBP gate line,
and the VBP risers stand 17 um from the output risers. The extracted coupling from each output to VBP is
6.8 fF.

The extracted core now costs at most 1.3 degrees against the schematic (``signoff sim signoff/herd.toml
loop --corner tt`` and ``--corner fast``, with and without ``--schematic``):

========== ============ ============ ============ ============
corner     pm_dm sch.   pm_dm ext.   pm_cm sch.   pm_cm ext.
========== ============ ============ ============ ============
tt         66.8         66.4         63.9         62.9
fast       59.3         58.8         55.9         54.6
========== ============ ============ ============ ============

**The core's own step bench found no bias block.** signoff drops a deck's own copies of the listed cells,
and ``herd_ota.toml`` lists herd_ota alone, so ``benches/ota_step.sp`` includes the bias, trim DAC,
comparator and switch files itself.

**Extraction makes the system bench three times slower.** One system run at tt without mismatch took
60 s of one core with herd_ota extracted and 18 s on the schematic (``signoff sim signoff/herd.toml system
--corner tt --samples 0``, with and without ``--schematic``). This stays under the 2 minutes that a run may
take, and the whole CI run took 17 min 50 s.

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
neighbouring code. The 1 mV that SW_SHORT leaves at the pins reaches the output four times over in the
closed-loop preset, and the half-cycle open-loop ramp does not always overcome it. The search ends at
-0.6 LSB (-0.24 mV at the source) instead of +0.4 LSB, inside the 0.6 mV of the offset_fullscale_source
row, so no fix went in. The case stays in the logic bench as a listed miss.

Real-number model
-----------------

**The model's 1 MHz distortion was 20 dB too high.** The compression fitted from the closed-loop chord
gains at 0.4 V and 0.6 V was first applied to the stage output, which scales the gain-bandwidth as well,
and the 1 MHz sine gave -62.6 dBc against -82.3 dBc from the transistors. The loss of DC gain at large
swing comes from the output conductance, so the model now lets the first stage's loss grow with the
swing and leaves the gain-bandwidth to Cc. The same fit then gives -87.4 dBc.
