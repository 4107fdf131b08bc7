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

RESULTS_TABLE

## Getting started

You need a machine with the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, Verilator, Icarus Verilog and
`signoff` on the PATH. Two commands do all the set-up.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, runs the gm/Id sweeps, writes the sizing table, builds the Verilator library of the trim SAR for ngspice's d_cosim, and runs the whole-IP system bench at the typical corner (gain, offsets before and after trim, held code) |
| `make check` | installs the Python packages and runs the pytest suite |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `bash .ci/run` | what CI runs: install, build, tests, `signoff run` on each configuration, and the pending list |

Run one bench at one corner while you work, for example
`signoff sim signoff/herd.toml step --corner tt`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help` is its manual).
It runs every bench in `benches/` at the typical, slow and fast corners, with a fixed-seed mismatch run
where the specification asks for one, and holds each figure to the specification's limits in
`signoff/herd.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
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
| `doc/` | sizing table, design review, design notes |

The model, layout and flow folders of the plan are not populated yet (see `signoff/pending`).
