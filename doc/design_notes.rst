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

The open-loop gain is still short of the plan's budget (57.3 dB at tt and 54.4 dB at fast against 60 dB
at fast). sg13_lv NMOS devices give a gm/gds of only 35 to 45 even at 8 um at the drain voltage that
the first stage allows. This is listed in ``signoff/pending``.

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
