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

Every figure below comes from the transistor schematic (junction areas and estimated wire loads, no
extracted layout, no model), from the CI run of commit 558d36c on a clean clone with an empty HOME
(`bash .ci/run`, which ran `signoff run signoff/herd.toml`; verdict `SIGNOFF OPEN`). The limits are the
specification's. Mismatch rows cover 20 fixed seeds at each corner named.

| Row | Limit | tt (worst) | Worst of tt, slow, fast | Source | Status |
|---|---|---|---|---|---|
| settle: 0.1% settling, 0.8 Vpp differential step | at most 250 ns | 78.7 ns | 93.2 ns (fast) | schematic | met |
| pm_dm: differential loop phase margin | at least 55 deg | 69.0 deg | 61.0 deg (fast) | schematic | met |
| pm_cm: common-mode loop phase margin | at least 45 deg | 56.4 deg | 51.6 deg (fast) | schematic | met |
| gain: closed-loop gain from the source's open-circuit voltage | 3.96 to 4.04 | 4.0036 | 3.9690 (fast) | schematic | met |
| vocm: output common mode | 585 to 615 mV | 601.8 mV | 585.5 mV (fast) | schematic | met |
| startup: output common mode 2 us after the supply ramp | 585 to 615 mV | 601.8 mV | 585.5 mV (fast) | schematic | met |
| thd: THD at 1 MHz, 0.8 Vpp (tt and slow) | at most -60 dBc | -84.0 dBc | -79.6 dBc (slow) | schematic | met |
| idd: supply current (tt) | at most 1.2 mA | 0.439 mA | 0.439 mA (tt) | schematic | met |
| function_tt: gain after calibration, whole IP, tt | 3.96 to 4.04 | 4.0036 | 4.0036 (tt) | schematic | met |
| function: gain after calibration, whole IP | 3.96 to 4.04 | 4.0036 | 3.9690 (fast) | schematic | met |
| offset_trimmed: input offset after trim, 20 seeds (tt and slow) | -0.6 to 0.6 mV | -0.266 to 0.226 mV | 0.280 mV (slow, seed 3) | schematic | met |
| offset_fullscale_source: offset after trim with a 0.1 V differential source, 20 seeds (tt), project row | -0.6 to 0.6 mV | -0.266 to 0.226 mV | -0.266 mV (tt) | schematic | met |
| offset_untrimmed: input offset before trim, 20 seeds (tt and slow) | reported only | -1.02 to 1.07 mV | -1.11 mV (slow) | schematic | reported |
| noise: input-referred noise at 1 MHz, stretch | at most 20 nV/rtHz | 24.2 nV/rtHz | 26.3 nV/rtHz (fast) | schematic | missed (stretch), pending |
| model_settle: model settling against the transistor result | -15% to 15% | not measured | | model | pending: model not built |
| logic_bench: self-checking logic bench failures | at most 0 | not measured | | RTL | pending: bench not built |
| logic_reset: unknown outputs after reset | at most 0 | not measured | | RTL | pending: test not built |
| flow_setup: worst setup slack, slow corner | at least 0 ns | not measured | | flow | pending: flow not built |
| flow_hold: worst hold slack, fast corner | at least 0 ns | not measured | | flow | pending: flow not built |
| flow_route: violations after detailed routing | at most 0 | not measured | | flow | pending: flow not built |

The open-loop DC gain of the OTA (loop bench, a0_db, schematic) is 57.3 dB at tt and 54.4 dB at fast,
against the plan's budget of 60 dB; it is on the pending list. The locked herd_ota.limits.toml rows after
extraction are not run yet, because herd_ota is not drawn (see `signoff/pending`).

## Getting started

You need a machine with the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Verilator, Icarus Verilog and
`signoff` on the PATH. Two commands do all the set-up.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs the gm/Id sweeps, writes the sizing table, builds the Verilator library of the trim SAR for ngspice's d_cosim, and runs the whole-IP system bench at the typical corner (gain, offsets before and after trim, held code) |
| `make check` | installs the Python packages and runs the pytest suite (`make test` runs the suite alone) |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the OTA core from its netlists into `build/layout/herd_ota.gds` with KLayout's Python module and the kit's PCells (`make rules` then measures LU.b and the wide-metal spacing on it, and `make layout-png` redraws `doc/herd_ota_layout.png`) |
| `make crossings` | runs the shortest bench of each block once at the corner crossings, outside CI, and writes `doc/crossings.rst` with every figure, misses and failures included |
| `bash .ci/run` | what CI runs: install, build, tests, the layout and its own rule check, `signoff run` on each configuration, and the pending list |

Run one bench at one corner while you work, for example
`signoff sim signoff/herd.toml step --corner tt`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help` is its manual).
`signoff/herd.toml` runs every bench in `benches/` at the typical, slow and fast corners, with herd_ota taken from its extracted layout, with a fixed-seed mismatch run
where the specification asks for one, and holds each figure to the specification's limits in
`signoff/herd.limits.toml`. `signoff/herd_ota.toml` checks the drawn core alone (DRC, LVS, extraction and its own settling bench against `signoff/herd_ota.limits.toml`). Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints.

## Repository layout

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit a file |
| `benches/` | ngspice testbenches |
| `logic/` | trim SAR RTL and the build of its d_cosim library |
| `sizing/` | gm/Id sweep deck, device intent table and `gmid.py` |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | pytest suite |
| `doc/` | sizing table, design review, design notes, figures at the corner crossings |
| `crossings/` | the passives-against-transistors corners that only `make crossings` runs |
| `layout/` | the OTA core's layout script, its picture's generator and the own rule check |

The model and flow folders of the plan are not populated yet (see `signoff/pending`).
