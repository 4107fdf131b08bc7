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

Every figure below comes from the CI run of commit 7e97170 on a clean clone with an empty HOME
(`bash .ci/run`, which ran `signoff run` on `signoff/herd.toml`, verdict `SIGNOFF OPEN`, and on
`signoff/herd_ota.toml`, verdict `SIGNOFF PASS`). The OTA core is simulated from its extracted layout and
the other blocks from their schematics with junction areas and estimated wire loads. No figure comes from
the model. The limits are the specification's, except the rows marked project, which are the project's
own tighter rows and cases. Mismatch rows cover 20 fixed seeds at each corner named.

| Row | Limit | tt | Worst of tt, slow, fast | Source | Status |
|---|---|---|---|---|---|
| settle: 0.1% settling, 0.8 Vpp differential step | at most 250 ns | 113.7 | 113.7 (tt) | extracted OTA | met |
| pm_dm: differential loop phase margin | at least 55 deg | 64.9 | 57.1 (fast) | extracted OTA | met |
| pm_cm: common-mode loop phase margin | at least 45 deg | 59.7 | 51.2 (fast) | extracted OTA | met |
| gain: closed-loop gain from the source's open-circuit voltage | 3.96 to 4.04 | 4.0031 | 4.0287 (slow) | extracted OTA | met |
| vocm: output common mode | 585 to 615 mV | 598.2 | 597.4 (slow) | extracted OTA | met |
| startup: output common mode 2 us after the outputs are released from VDD | 585 to 615 mV | 599.7 | 591.2 (slow) | extracted OTA | met |
| thd: THD at 1 MHz, 0.8 Vpp (tt and slow) | at most -60 dBc | -82.3 | -78.4 (slow) | extracted OTA | met |
| idd: supply current (tt) | at most 1.2 mA | 0.460 | 0.460 (tt) | extracted OTA | met |
| function_tt: gain after calibration, whole IP, tt | 3.96 to 4.04 | 4.0031 | 4.0031 (tt) | extracted OTA | met |
| function: gain after calibration, whole IP | 3.96 to 4.04 | 4.0031 | 4.0287 (slow) | extracted OTA | met |
| noise: input-referred noise at 1 MHz, stretch | at most 20 nV/rtHz | 24.8 | 26.8 (fast) | extracted OTA | missed (stretch), pending |
| vocm_centred (project) | 590 to 610 mV | 598.2 | 597.4 (slow) | extracted OTA | met |
| vocm_low_supply (project): fast at 1.08 V | 590 to 610 mV |  | 596.0 (fast at 1.08 V) | extracted OTA | met |
| startup_low_supply (project): fast at 1.08 V | 585 to 615 mV |  | 595.6 (fast at 1.08 V) | extracted OTA | met |
| powerup (project): output common mode 2 us after a 1 us supply ramp | 585 to 615 mV | 598.2 | 597.5 (fast) | extracted OTA | met |
| release_low (project): output common mode 2 us after release from ground | 585 to 615 mV | 599.1 | 589.7 (slow) | extracted OTA | met |
| gain_centred (project) | 3.97 to 4.03 | 4.0031 | 4.0287 (slow) | extracted OTA | met |
| gain_low_supply (project): fast at 1.08 V | 3.97 to 4.03 |  | 3.9710 (fast at 1.08 V) | extracted OTA | met |
| a0 (project): loaded open-loop DC gain | at least 60 dB | 55.0 | 53.6 (fast) | extracted OTA | missed, pending |
| t_cm_dc (project): CM loop gain at 10 Hz, real part | at least 10 | 302 | 233 (fast) | extracted OTA | met |
| t_cm_dc_low_supply (project): fast at 1.08 V | at least 10 |  | 219 (fast at 1.08 V) | extracted OTA | met |
| pm_cm_low_supply (project): fast at 1.08 V | at least 45 deg |  | 49.6 (fast at 1.08 V) | extracted OTA | met |
| pm_dm_low_supply (project): fast at 1.08 V | at least 55 deg |  | 56.9 (fast at 1.08 V) | extracted OTA | met |
| cm_overshoot (project): after a 10 mV VOCM step | at most 30% | 16.2 | 25.0 (fast) | extracted OTA | met |
| cm_settle (project): 1% after a 10 mV VOCM step | at most 2000 ns | 601 | 717 (slow) | extracted OTA | met |
| vocm_mismatch (project): output common mode, 20 seeds | 585 to 615 mV | 591.5 to 604.7 | slow 591.0 to 604.8 , fast 591.2 to 603.5 | extracted OTA | met |
| gain_mismatch (project): gain, 20 seeds (fast and slow) | 3.97 to 4.03 |  | fast 3.9720 to 3.9767 , slow 4.0258 to 4.0345 | extracted OTA | missed, pending |
| offset_trimmed: input offset after trim, 20 seeds (tt and slow) | -0.6 to 0.6 mV | -0.129 to 0.185 | slow -0.196 to 0.234 | extracted OTA | met |
| offset_untrimmed: input offset before trim, 20 seeds (tt and slow) | reported only | -1.39 to 1.51 | slow -1.47 to 1.53 | extracted OTA | reported |
| held_code (project): trim code, 20 seeds (tt and slow) | 1 to 62 | 29 to 36 | slow 28 to 37 | extracted OTA | met |
| offset_fullscale_source (project): offset after trim, 0.1 V source, 20 seeds (tt) | -0.6 to 0.6 mV | -0.255 to 0.185 | -0.255 to 0.185 | extracted OTA | met |
| model_settle: model settling against the transistor result | -15% to 15% | not measured | | model | pending: model not built |
| logic_bench: self-checking logic bench failures | at most 0 | not measured | | RTL | pending: bench not built |
| logic_reset: unknown outputs after reset | at most 0 | not measured | | RTL | pending: test not built |
| flow_setup: worst setup slack, slow corner | at least 0 ns | not measured | | flow | pending: flow not built |
| flow_hold: worst hold slack, fast corner | at least 0 ns | not measured | | flow | pending: flow not built |
| flow_route: violations after detailed routing | at most 0 | not measured | | flow | pending: flow not built |

The drawn core alone (`signoff/herd_ota.toml`) settles in 113.9 ns at tt, 100.0 ns at slow and 107.8 ns
at fast (limit 250 ns), with DRC and LVS clean, an area of 59954 um2 and 2064 fF of extracted wiring.
The figures at the corner crossings, outside CI, are in `doc/crossings.rst`.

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
