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
Every figure below comes from the CI run of commit 8a1bdd0 on a clean clone with an empty HOME (bash .ci/run). `signoff run signoff/herd.toml` ended `OPEN`. `signoff run signoff/herd_ota.toml` ended `PASS`.
Min and max cover every corner and seed that the row names, and typ is the nominal run at tt. The limits are the specification's, and the rows that the specification does not name are the project's own. This table is written by `doc/results.py` from that run.

| Row | Limit | Min | Typ | Max | Runs | Source | Status |
|---|---|---|---|---|---|---|---|
| herd: settle: 0.1% settling of a 0.8 Vpp differential output step | at most 250 ns | 101.8 | 101.8 | 116.6 | 3 | extracted OTA | met |
| herd: pm_dm: differential loop phase margin | at least 55 deg | 62.98 | 71.09 | 77.81 | 3 | extracted OTA | met |
| herd: pm_cm: common-mode loop phase margin | at least 45 deg | 50.07 | 60.22 | 65.69 | 3 | extracted OTA | met |
| herd: gain: closed-loop gain from the source's open-circuit voltage (1% error) | 3.96 to 4.04 V/V | 3.975 | 4.001 | 4.024 | 3 | extracted OTA | met |
| herd: vocm: output common mode | 585 to 615 mV | 598.5 | 600.4 | 601 | 3 | extracted OTA | met |
| herd: thd: THD at 1 MHz and 0.8 Vpp differential output | at most -60 dBc | -80.46 | -80.46 | -76.59 | 2 | extracted OTA | met |
| herd: offset_trimmed: input offset after the start-up trim, every sample | -0.6 to 0.6 mV | -0.3046 |  | 0.2846 | 40 | extracted OTA | met |
| herd: idd: supply current | at most 1.2 mA | 0.5602 | 0.5602 | 0.5602 | 1 | extracted OTA | met |
| herd: function_tt: closed-loop gain after start-up calibration, whole IP | 3.96 to 4.04 V/V | 4.001 | 4.001 | 4.001 | 1 | extracted OTA | met |
| herd: function: closed-loop gain after start-up calibration, whole IP | 3.96 to 4.04 V/V | 3.975 | 4.001 | 4.024 | 3 | extracted OTA | met |
| herd: startup: output common mode 2 us after the supply ramp | 585 to 615 mV | 597.7 | 602.7 | 602.7 | 3 | extracted OTA | met |
| herd: model_settle: model 0.1% settling time against the transistor result | -15 to 15 % | -2.91 | -2.91 | 5.25 | 3 | model against the extracted OTA | met |
| herd: logic_bench: self-checking logic bench failures | at most 0 | 0 | 0 | 0 | 1 | RTL around the model | met |
| herd: logic_reset: unknown outputs after reset | at most 0 | 0 | 0 | 0 | 1 | RTL around the model | met |
| herd: flow_setup: worst setup slack, slow corner | at least 0 ns | 49.34 | 49.34 | 49.34 | 1 | routed trim SAR | met |
| herd: flow_hold: worst hold slack, fast corner | at least 0 ns | 0.1231 | 0.1231 | 0.1231 | 1 | routed trim SAR | met |
| herd: flow_route: violations after detailed routing | at most 0 | 0 | 0 | 0 | 1 | routed trim SAR | met |
| herd: offset_untrimmed: input offset before trim (reported only) | reported only | -0.8911 |  | 1.151 | 40 | extracted OTA | reported |
| herd: noise: input-referred noise at 1 MHz, estimated from .noise | at most 20 nV/rtHz, stretch | 21.85 | 24.22 | 26.29 | 3 | extracted OTA | missed (stretch), pending |
| herd: offset_fullscale_source: input offset after a start-up trim with a 0.1 V differential source | -0.6 to 0.6 mV | -0.2248 |  | 0.2846 | 20 | extracted OTA | met |
| herd: cm_overshoot: overshoot of the output common mode after a 10 mV step of VOCM, in percent of the output step | at most 30 % | 10.53 | 15.71 | 25.92 | 3 | extracted OTA | met |
| herd: cm_settle: 1% settling of the output common mode after a 10 mV step of VOCM, reported as 1 ms where it rings on to the end of the run | at most 2000 ns | 558.2 | 687.3 | 860.4 | 3 | extracted OTA | met |
| herd: overdrive_settle: 0.1% recovery of the differential output after 3 us at three times full scale, with the source stepped to -0.1 V | at most 500 ns | 245.6 | 245.6 | 378.1 | 3 | extracted OTA | met |
| herd: overdrive_cm: largest deviation of the output common mode from 600 mV from the end of the overdrive on | at most 100 mV | 384.1 | 503.4 | 503.4 | 3 | extracted OTA | missed, pending |
| herd: overdrive_cm_settle: time until the output common mode stays within 15 mV of its final value after the overdrive, 1 ms where it never does | at most 1000 ns | 480.5 | 790.1 | 790.1 | 3 | extracted OTA | met |
| herd: vocm_centred: output common mode within 10 mV of 600 mV, the worst of zero differential and both step levels | 590 to 610 mV | 598.5 | 600.4 | 601 | 3 | extracted OTA | met |
| herd: vocm_low_supply: output common mode within 10 mV of 600 mV at the low-supply crossing | 590 to 610 mV | 598.1 |  | 598.1 | 1 | extracted OTA | met |
| herd: vocm_mismatch: output common mode over 20 mismatch seeds at every corner | 585 to 615 mV | 591.4 |  | 608.7 | 60 | extracted OTA | met |
| herd: startup_low_supply: output common mode 2 us after the outputs are released from VDD | 585 to 615 mV | 589.1 |  | 589.1 | 1 | extracted OTA | met |
| herd: powerup: output common mode 2 us after a 1 us supply ramp, with the outputs free and the bias present | 585 to 615 mV | 598.5 | 600.4 | 601 | 3 | extracted OTA | met |
| herd: release_low: output common mode 2 us after outputs held at ground are released as the bias starts | 585 to 615 mV | 597.7 | 602.9 | 602.9 | 3 | extracted OTA | met |
| herd: gain_centred: closed-loop gain within 0.75% of 4 | 3.97 to 4.03 V/V | 3.975 | 4.001 | 4.024 | 3 | extracted OTA | met |
| herd: gain_low_supply: closed-loop gain within 0.75% of 4 at the low-supply crossing | 3.97 to 4.03 V/V | 3.974 |  | 3.974 | 1 | extracted OTA | met |
| herd: gain_mismatch: closed-loop gain over 20 mismatch seeds | 3.97 to 4.03 V/V | 3.97 |  | 4.029 | 40 | extracted OTA | met |
| herd: a0: loaded open-loop DC gain of the OTA, the plan's budget for the gain error | at least 60 dB | 62.29 | 64.48 | 65.26 | 3 | extracted OTA | met |
| herd: a0_low_supply: loaded open-loop DC gain of the OTA at the low-supply crossing | at least 60 dB | 61.73 |  | 61.73 | 1 | extracted OTA | met |
| herd: t_cm_dc: common-mode loop gain at 10 Hz, real part with its sign, so that no inner positive loop dominates | at least 10 V/V | 1071 | 1750 | 3050 | 3 | extracted OTA | met |
| herd: t_cm_dc_low_supply: common-mode loop gain at 10 Hz at the low-supply crossing | at least 10 V/V | 1004 |  | 1004 | 1 | extracted OTA | met |
| herd: pm_cm_low_supply: common-mode loop phase margin at the low-supply crossing | at least 45 deg | 48.92 |  | 48.92 | 1 | extracted OTA | met |
| herd: pm_dm_low_supply: differential loop phase margin at the low-supply crossing | at least 55 deg | 62.62 |  | 62.62 | 1 | extracted OTA | met |
| herd: held_code: code held by the trim after start-up, never at either end of the range | 1 to 62 | 30 |  | 36 | 40 | extracted OTA | met |
| herd: trim_weight: worst error of a trim DAC bit weight, which adds to the half LSB that the search leaves | -0.5 to 0.5 LSB | 0.004605 | 0.005931 | 0.008364 | 3 | schematic DAC, read by the model bench | met |
| herd_ota: settle: 0.1% settling of a 0.8 Vpp differential output step, OTA core extracted | at most 250 ns | 101.6 | 101.6 | 116.7 | 3 | extracted OTA core alone | met |
<!-- results-table-end -->

The logic bench also ran one listed miss, a full-scale source with an offset 0.1 LSB from a code
boundary, which ends one code off and is kept in `signoff/pending`. The three planted faults of
`signoff/herd.toml` and the two of `signoff/herd_ota.toml` were each caught in that run. The whole CI run
took 21 minutes on 8 cores, of which `signoff run signoff/herd.toml` spent 957 s on its rows and 130 s on
its faults. The overdrive_cm row is missed at every corner and stands in `signoff/pending` with its three
attempts. The start-up readings also miss at hot corner crossings that CI does not run (`make crossings`
and 20 seeds at slow with 95 C), and those cases are listed there too.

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
