Design notes
============

Each entry records a design failure met while HERD was built, with its cause and the fix that went in.

Trim DAC
--------

**The DAC zero sat between two codes.** A 6-bit binary-weighted DAC that steers every bit to one side or
the other gives I(X1P) - I(X1N) = (2 code - 63) Iu, so an amplifier with no offset was trimmed to a tie
between codes 31 and 32 and kept half an LSB (0.19 mV at the source) after DONE. A permanent unit cell
into X1N moves the zero to code 32.

**One long device per cell tracked the bias poorly.** A single 7.6 um long unit device gave 0.88 to 1.24
times its nominal current over process and temperature against the 1.04 um bias diode. Each cell is now a
stack of six 1.04 um segments, which gives 0.93 to 1.09 times nominal and hardly moves with temperature.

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
