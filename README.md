# HERD

HERD is a fully differential ADC driver with a closed-loop gain of 4 and a self-trimmed input offset. It
drives the 10-bit diagnostics ADC of an optical-transceiver chip on IHP SG13G2, uses sg13_lv devices only,
and works from 1.08 V to 1.32 V and from -40 C to 95 C. The amplifier is a two-stage Miller OTA in an rppd
feedback network. At start-up a 6-bit trim DAC is set by a successive-approximation search that reads the
open-loop output with a StrongARM comparator.

```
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
```

## Results

<!-- results-table-start -->
Every figure below comes from the CI run of commit 82322a2 on a clean clone with an empty HOME (bash .ci/run). `signoff run signoff/herd.toml` ended `OPEN`. `signoff run signoff/herd_ota.toml` ended `PASS`.
Min and max cover every corner and seed that the row names, and typ is the nominal run at tt. The limits are the specification's, and the rows that the specification does not name are the project's own. This table is written by `doc/results.py` from that run.

| Row | Limit | Min | Typ | Max | Runs | Source | Status |
|---|---|---|---|---|---|---|---|
| herd: settle: 0.1% settling of a 0.8 Vpp differential output step | at most 250 ns | 108.7 | 108.7 | 124.1 | 3 | extracted OTA | met |
| herd: pm_dm: differential loop phase margin | at least 55 deg | 63.99 | 71.71 | 78.26 | 3 | extracted OTA | met |
| herd: pm_cm: common-mode loop phase margin | at least 45 deg | 52.32 | 63.09 | 68.81 | 3 | extracted OTA | met |
| herd: gain: closed-loop gain from the source's open-circuit voltage (1% error) | 3.96 to 4.04 V/V | 3.974 | 4.001 | 4.024 | 3 | extracted OTA | met |
| herd: vocm: output common mode | 585 to 615 mV | 596.5 | 597.7 | 597.7 | 3 | extracted OTA | met |
| herd: thd: THD at 1 MHz and 0.8 Vpp differential output | at most -60 dBc | -79.15 | -79.15 | -75.36 | 2 | extracted OTA | met |
| herd: offset_trimmed: input offset after the start-up trim, every sample | -0.6 to 0.6 mV | -0.2773 |  | 0.2534 | 40 | extracted OTA | met |
| herd: idd: supply current | at most 1.2 mA | 0.5744 | 0.5744 | 0.5744 | 1 | extracted OTA | met |
| herd: function_tt: closed-loop gain after start-up calibration, whole IP | 3.96 to 4.04 V/V | 4.001 | 4.001 | 4.001 | 1 | extracted OTA | met |
| herd: function: closed-loop gain after start-up calibration, whole IP | 3.96 to 4.04 V/V | 3.974 | 4.001 | 4.024 | 3 | extracted OTA | met |
| herd: startup: output common mode 2 us after the supply ramp | 585 to 615 mV | 593.3 | 599.5 | 599.5 | 3 | extracted OTA | met |
| herd: model_settle: model 0.1% settling time against the transistor result | -15 to 15 % | -3.2 | -3.2 | 3.17 | 3 | model against the extracted OTA | met |
| herd: logic_bench: self-checking logic bench failures | at most 0 | 0 | 0 | 0 | 1 | RTL around the model | met |
| herd: logic_reset: unknown outputs after reset | at most 0 | 0 | 0 | 0 | 1 | RTL around the model | met |
| herd: flow_setup: worst setup slack, slow corner | at least 0 ns | 49.34 | 49.34 | 49.34 | 1 | routed trim SAR | met |
| herd: flow_hold: worst hold slack, fast corner | at least 0 ns | 0.1231 | 0.1231 | 0.1231 | 1 | routed trim SAR | met |
| herd: flow_route: violations after detailed routing | at most 0 | 0 | 0 | 0 | 1 | routed trim SAR | met |
| herd: offset_untrimmed: input offset before trim (reported only) | reported only | -1.356 |  | 1.58 | 40 | extracted OTA | reported |
| herd: noise: input-referred noise at 1 MHz, estimated from .noise | at most 20 nV/rtHz, stretch | 21.86 | 24.23 | 26.3 | 3 | extracted OTA | missed (stretch), pending |
| herd: offset_fullscale_source: input offset after a start-up trim with a 0.1 V differential source | -0.6 to 0.6 mV | -0.276 |  | 0.1859 | 20 | extracted OTA | met |
| herd: cm_overshoot: overshoot of the output common mode after a 10 mV step of VOCM, in percent of the output step | at most 30 % | 7.858 | 12.67 | 22.53 | 3 | extracted OTA | met |
| herd: cm_settle: 1% settling of the output common mode after a 10 mV step of VOCM, reported as 1 ms where it rings on to the end of the run | at most 2000 ns | 566 | 677.7 | 853.3 | 3 | extracted OTA | met |
| herd: overdrive_settle: 0.1% recovery of the differential output after 3 us at three times full scale, with the source stepped to -0.1 V | at most 500 ns | 131.1 | 227.1 | 322.5 | 3 | extracted OTA | met |
| herd: overdrive_cm: largest deviation of the output common mode from 600 mV from the end of the overdrive on | at most 100 mV | 345.2 | 452.5 | 459.1 | 3 | extracted OTA | missed, pending |
| herd: overdrive_cm_settle: time until the output common mode stays within 15 mV of its final value after the overdrive, 1 ms where it never does | at most 1000 ns | 254.4 | 254.4 | 758.1 | 3 | extracted OTA | met |
| herd: vocm_centred: output common mode within 10 mV of 600 mV, the worst of zero differential and both step levels | 590 to 610 mV | 596.5 | 597.7 | 597.7 | 3 | extracted OTA | met |
| herd: vocm_low_supply: output common mode within 10 mV of 600 mV at the low-supply crossing | 590 to 610 mV | 595.6 |  | 595.6 | 1 | extracted OTA | met |
| herd: vocm_mismatch: output common mode over 20 mismatch seeds at every corner | 585 to 615 mV | 589.4 |  | 603.3 | 60 | extracted OTA | met |
| herd: startup_low_supply: output common mode 2 us after the outputs are released from VDD | 585 to 615 mV | 593.5 |  | 593.5 | 1 | extracted OTA | met |
| herd: powerup: output common mode 2 us after a 1 us supply ramp, with the outputs free and the bias present | 585 to 615 mV | 596.7 | 598.1 | 599.1 | 3 | extracted OTA | met |
| herd: release_low: output common mode 2 us after outputs held at ground are released as the bias starts | 585 to 615 mV | 596 | 599.9 | 599.9 | 3 | extracted OTA | met |
| herd: gain_centred: closed-loop gain within 0.75% of 4 | 3.97 to 4.03 V/V | 3.974 | 4.001 | 4.024 | 3 | extracted OTA | met |
| herd: gain_low_supply: closed-loop gain within 0.75% of 4 at the low-supply crossing | 3.97 to 4.03 V/V | 3.973 |  | 3.973 | 1 | extracted OTA | met |
| herd: gain_mismatch: closed-loop gain over 20 mismatch seeds | 3.97 to 4.03 V/V | 3.971 |  | 4.029 | 40 | extracted OTA | met |
| herd: a0: loaded open-loop DC gain of the OTA, the plan's budget for the gain error | at least 60 dB | 61.32 | 63.66 | 64.57 | 3 | extracted OTA | met |
| herd: a0_low_supply: loaded open-loop DC gain of the OTA at the low-supply crossing | at least 60 dB | 60.72 |  | 60.72 | 1 | extracted OTA | met |
| herd: t_cm_dc: common-mode loop gain at 10 Hz, real part with its sign, so that no inner positive loop dominates | at least 10 V/V | 160.5 | 196.7 | 251.8 | 3 | extracted OTA | met |
| herd: t_cm_dc_low_supply: common-mode loop gain at 10 Hz at the low-supply crossing | at least 10 V/V | 149.3 |  | 149.3 | 1 | extracted OTA | met |
| herd: pm_cm_low_supply: common-mode loop phase margin at the low-supply crossing | at least 45 deg | 51.23 |  | 51.23 | 1 | extracted OTA | met |
| herd: pm_dm_low_supply: differential loop phase margin at the low-supply crossing | at least 55 deg | 63.7 |  | 63.7 | 1 | extracted OTA | met |
| herd: t_cm_gain2: common-mode loop gain at 10 Hz with the summing nodes at gain 2's common mode | at least 10 V/V | 160.4 |  | 256.7 | 3 | extracted OTA | met |
| herd: t_cm_gain2_mismatch: common-mode loop gain at 10 Hz with the summing nodes at gain 2's common mode, 20 mismatch seeds | at least 10 V/V | 222.1 |  | 293.6 | 20 | extracted OTA | met |
| herd: t_cm_gain8: common-mode loop gain at 10 Hz with the summing nodes at gain 8's common mode | at least 10 V/V | 160.5 |  | 251.2 | 3 | extracted OTA | met |
| herd: pm_cm_gain2: common-mode loop phase margin with the summing nodes at gain 2's common mode | at least 45 deg | 52.25 |  | 65.92 | 3 | extracted OTA | met |
| herd: pm_cm_gain2_low_supply: common-mode loop phase margin at gain 2's summing-node common mode and the low-supply crossing | at least 45 deg | 50.84 |  | 50.84 | 1 | extracted OTA | met |
| herd: pm_cm_gain8: common-mode loop phase margin with the summing nodes at gain 8's common mode | at least 45 deg | 52.35 |  | 69.4 | 3 | extracted OTA | met |
| herd: pm_cm_gain8_low_supply: common-mode loop phase margin at gain 8's summing-node common mode and the low-supply crossing | at least 45 deg | 51.38 |  | 51.38 | 1 | extracted OTA | met |
| herd: startup_hot: output common mode 2 us after the outputs are released from VDD, at 95 C | 585 to 615 mV | 594.7 |  | 594.7 | 1 | extracted OTA | met |
| herd: startup_hot_mismatch: output common mode 2 us after the outputs are released from VDD, slow transistors at 95 C, 20 mismatch seeds | 585 to 615 mV | 604.8 |  | 616.9 | 20 | extracted OTA | missed, pending |
| herd: release_low_hot: output common mode 2 us after outputs held at ground are released, at 95 C | 585 to 615 mV | 585.8 |  | 585.8 | 1 | extracted OTA | met |
| herd: held_code: code held by the trim after start-up, never at either end of the range | 1 to 62 | 28 |  | 37 | 40 | extracted OTA | met |
| herd: trim_weight: worst error of a trim DAC bit weight, which adds to the half LSB that the search leaves | -0.5 to 0.5 LSB | 0.004628 | 0.005921 | 0.00835 | 3 | schematic DAC, read by the model bench | met |
| herd_ota: settle: 0.1% settling of a 0.8 Vpp differential output step, OTA core extracted | at most 250 ns | 108.5 | 108.5 | 124.2 | 3 | extracted OTA core alone | met |
<!-- results-table-end -->

The logic bench also ran one listed miss, a full-scale source with an offset 0.1 LSB from a code
boundary, which ends one code off and is kept in `signoff/pending`. The three planted faults of
`signoff/herd.toml` and the two of `signoff/herd_ota.toml` were each caught in that run. The whole CI run
took 45 minutes on 8 cores, of which `signoff run signoff/herd.toml` spent 2149 s on its rows and 343 s
on its faults, and a second CI run on commit 8d17cbc gave the same values in 51 minutes. A CI run on
commit b6e0a1c, whose circuits differ from those of 82322a2 only in comments, gave `doc/results.py` the
same tables and took 67 minutes (3115 s on the rows and 535 s on the faults). That is over the 25
minutes aimed at. The extracted core with the local common-mode loop carries 1702 capacitors against
926 before, 1218 of them couplings under 0.3 fF, and the 63 system runs
took 161 s each. One system run at tt takes 127 s against 66 s with the core before the change
(`signoff sim`, one run each). The same deck run by ngspice without the small couplings took 48 s
instead of 112 s and gave the same figures, so a tighter drawing of the local loop's wiring is where the
time can come back. Two rows stand in `signoff/pending` with their attempts: the
output common mode after an overdrive (overdrive_cm), and the start-up reading over 20 seeds at slow and
95 C (startup_hot_mismatch), which reaches 616.9 mV against 615 mV. The noise stretch row is printed and
gates nothing.

## Getting started

You need a machine with the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`,
ngspice 45, Verilator, Icarus Verilog, OpenROAD, Yosys, KLayout's Python module and `signoff` on the PATH.
`make check` installs the Python packages and runs the tests.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs the gm/Id sweeps, writes the sizing table, builds the Verilator library of the trim SAR for ngspice's d_cosim, and runs the whole-IP system bench at the typical corner (gain, offsets before and after trim, held code) |
| `make x1` | tabulates the conductance on the first-stage output X1P device by device, with the stage's gain inside the loop, at tt, slow and fast with 1.08 V |
| `make check` | installs the Python packages and runs the pytest suite (`make test` runs the suite alone) |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the OTA core from its netlists into `build/layout/herd_ota.gds` with KLayout's Python module and the kit's PCells (`make rules` then measures LU.b and the wide-metal spacing on it, and `make layout-png` redraws `doc/herd_ota_layout.png`) |
| `make model` | fits the real-number model from the block simulations at tt and compares its step with the transistors' |
| `make model-defaults` | runs the model bench at tt and writes its fit into `model/herd_params_tt.vh`, the committed parameters of the logic bench, naming the run in the file's first lines |
| `make linearity` | runs the model's long linearity records (a slow ramp and a 1 MHz sine sampled as the 10-bit ADC would) and writes `doc/linearity.rst`, misses and failures included |
| `make logic` | runs the self-checking trim search bench around the model, with the committed fit at tt, and the reset test in Icarus |
| `make flow` | runs the trim SAR through the kit's OpenROAD flow in `/tmp/herd_flow` and redraws `doc/herd_trim_sar_layout.png` |
| `make plots` | runs the step, loop, THD, system and model benches at tt and draws the datasheet's curves |
| `make area` | measures the drawn core and estimates the blocks not yet drawn |
| `make crossings` | runs the shortest bench of each block once at the corner crossings, outside CI, and writes `doc/crossings.rst` with every figure, misses and failures included |
| `bash .ci/run` | what CI runs: install, build, tests, the layout and its own rule check, `signoff run` on each configuration, and the pending list |

Run one bench at one corner while you work, for example
`signoff sim signoff/herd.toml step --corner tt`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help` is its manual).
`signoff/herd.toml` runs every bench in `benches/` at the typical, slow and fast corners, with herd_ota
taken from its extracted layout and a fixed-seed mismatch run where the specification asks for one.
It also runs the model bench at each corner, the logic bench and the OpenROAD flow of the trim SAR, and
plants the faults of `tests/faults/` in copies of the project. It holds each figure to the
specification's limits in `signoff/herd.limits.toml` and to the project's own rows in
`signoff/herd.toml`. `signoff/herd_ota.toml` checks the drawn core alone (DRC, LVS, extraction and its own settling bench against `signoff/herd_ota.limits.toml`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints.

## Repository layout

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a file |
| `benches/` | ngspice testbenches |
| `logic/` | trim SAR RTL, its d_cosim build, its self-checking bench around the model and its reset test |
| `model/` | real-number model, its parameter fit and block decks, its step and linearity testbenches, and the committed fit at tt with its generator |
| `flow/` | the trim SAR's OpenROAD flow configuration, constraints and report reader |
| `sizing/` | gm/Id sweep deck, device intent table, `gmid.py`, and the first-stage conductance deck that `make x1` runs |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | pytest suite, its own cases in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, sizing table, design review, design notes, linearity records, figures at the corner crossings, and the generators of the curves, the area and the results tables |
| `crossings/` | the passives-against-transistors corners that only `make crossings` runs |
| `layout/` | the OTA core's layout script, its picture's generator and the own rule check |
