# Albanc

Albanc is a grounded negative-capacitance canceller for image-sensor column lines, product IP at
transistor level in IHP SG13G2 (sg13_lv MOS, 1.2 V, 1.08 to 1.32 V, -20 to 85 C). It sits on a column
line and removes most of its capacitance, so the line settles several times faster. It is the negative
multiplier GCM-2 of *Active grounded capacitance multipliers from two VCIIs* (section III): two VCII+
blocks, one cap_cmim C1 and rppd resistors R1 (switched over eight codes) and R2; the line loses
Cn = K·C1·α1α2β1β2 with K = R1/R2, 2.2 + 0.15·n pF at code n.

This is the first cut: every block is transistors on the kit, simulated as schematics with junction
areas and estimated wire loads; nothing is drawn yet.

```
 pixel Rs --+-- LINE (4 pF, bench) ----------------------+-------------> follower -> OUT -> sampling load
            |                                            |
            |  X1 +----------+ Z1   C1 (2 pF)   Y2 +----------+ X2 --+-- R1 bank -- VR <-- VR buffer
            +-----+ VCII+ #1 +--------||--R 100--+ VCII+ #2 +------+  (S, S_B)        (replica level)
               +--+ Y1       |                   |       Z2 +--+
               |  +----------+                   +----------+  |
               +--------------------- R2 (7 units) ------------+
 IBIAS -> bias: cascoded mirrors, filtered lines       RST_N, CODE[2:0] -> ctrl (kit cells) -> S[2:0], S_B[2:0]
```

| block | file | what it is |
|---|---|---|
| albanc_vcii | `spice/vcii.spice` | VCII+: a flipped-voltage-follower current sensor at Y copied into X (class A, 40 µA), and an NMOS flipped-voltage-follower buffer from X to Z (80 µA) |
| albanc_core | `spice/core.spice` | two VCIIs, C1, R2, the R1 bank, the VR buffer (the block to be drawn) |
| albanc_r1bank | `spice/r1bank.spice` | R1 = (15 + n) rppd units, segments 4ΔR, 2ΔR, ΔR shorted by transmission gates |
| albanc_vr | `spice/vr.spice` | R1's return: a PMOS-input flipped voltage follower set by an OTA from Y and Z replicas |
| albanc_bias | `spice/bias.spice` | cascoded mirrors from IBIAS (10 µA), RC-filtered gate lines |
| albanc_follower | `spice/follower.spice` | the column's NMOS source follower (100 µA) |
| albanc_ctrl | `spice/ctrl.spice` | kit standard cells: RST_N low forces code 0 |
| albanc | `spice/albanc.spice` | the top: ports LINE OUT IBIAS CODE0 CODE1 CODE2 RST_N VDD VSS |

## Results at tt

From `signoff run signoff/albanc.toml` on this tree, 2026-12-24: **schematic** (kit models, estimated
wire loads, no layout), tt = typical MOS, 1.2 V, 27 C; the worst corner is from the same run. The
verdict of that run was SIGNOFF OPEN: every row that is missed or not built stands in
`signoff/pending`.

| row | limit | tt | worst corner | state |
|---|---|---|---|---|
| line bandwidth at code 6 over the bare line | ≥ 2.5 | 4.30 (17.0 MHz against 3.95 MHz) | 3.19 fast_hot | met |
| peaking, top code, 10 kΩ | ≤ 1 dB | 0.01 dB | 1.17 dB fast_cold | missed |
| peaking, top code, 100 kΩ | ≤ 1 dB | 0.002 dB | 0.006 dB slow_cold | met |
| peaking, mid code, 2 kΩ | ≤ 1 dB | 1.06 dB | 2.14 dB fast_cold | missed |
| peaking, 30 mismatch samples at tt | ≤ 1 dB | top 10k 1.17, top 100k 0.81, mid 2k 2.08 dB (worst samples) | | 10k and 2k missed |
| cancelled capacitance, code 4, 1 MHz | 2.38 to 3.22 pF | 2.49 pF | (tt only) | met |
| every code within 15% | ≤ 15% | 12.1% (1.99 to 2.86 pF) | (tt only) | met |
| code steps (project rows) | 0.10 to 0.18 pF | 0.122 to 0.129 pF | (tt only) | met |
| THD, 160 mVpp at 1 MHz, code 4 | ≤ -40 dB | -53.5 dB | -38.5 dB slow_hot | missed |
| added noise, 1 kHz to 20 MHz, code 4 | ≤ 300 µV at slow_hot | 528 µV (noise bench) | 538 µV slow_hot | missed |
| supply current | ≤ 1.2 mA | 0.568 mA | (tt only) | met |
| settling ratio, 100 mV step, code 6 | ≥ 2 | 3.31 | 3.11 slow_hot | met |
| local loops' least phase margin | ≥ 45° | 53.4° | 47.8° fast_hot | met |
| main loop's gain margin, top code, 100 kΩ | ≥ 1 dB | 3.44 dB | 2.63 dB fast_cold | met |
| start-up | ≤ 20 µs | 16.6 µs | 16.6 µs tt | met |
| stretch: bandwidth ratio at code 7 | ≥ 4 | 4.75 | (tt only) | met |
| model agreement, logic bench and reset, flow slack and violations | | not built yet | | pending |

The DC shift of the line (untrimmed, reported): -18 mV with 10 kΩ and -129 mV with 100 kΩ at tt
(startup bench). Curves from `make typ` and `make plots` (schematic, tt):
![line response](docs/line_response_tt.png) ![codes](docs/codes_tt.png)

## Use

    make typ     # every bench of the canceller at tt (signoff sim), printing its figures
    make test    # what CI runs: signoff run signoff/albanc.toml, then the pending list

Also: `make tables` (gm/ID tables of sg13_lv, read by `design/size_*.py`), `make blocks` (each
block on its own bench), `make plots` (the two plots above, after `make typ`).

Tools it needs: ngspice (45, with OSDI), the IHP SG13G2 kit under `$PDK_ROOT`, python3 with numpy,
scipy and matplotlib, and `signoff`, the project's sign-off command. The last line of `make test` is
signoff's verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that all that failed is on
the pending list.

## Where things are

- `bench/`: the canceller's benches (`cancel`, `codes`, `bw`, `peak`, `thd`, `noise`, `startup`,
  `settle`, `loops`), one fixture with the pixel model, the line, the sampling load and the bare line
  on its own supply; `bench/block/`: each block's own bench and the delay-budget bench.
- `signoff/`: `albanc.limits.toml` (the locked rows, copied unchanged), `albanc.toml` (cells,
  benches, the project's rows, planted faults), `pending`.
- `tests/faults/`: planted bugs (patches that the sign-off applies to a copy).
- `docs/review.md`: the design review's findings and their tests; `docs/notes/`: design failures met
  on the way; `doc/design_review.rst`: the second review's cases; `runs/`: recorded attempts.
