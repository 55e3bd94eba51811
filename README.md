# Albanc

Albanc is a grounded negative-capacitance canceller for image-sensor column lines, product IP at
transistor level in IHP SG13G2 (sg13_lv MOS, 1.2 V, 1.08 to 1.32 V, -20 to 85 C). It sits on a column
line and removes most of its capacitance, so the line settles several times faster. It is the negative
multiplier GCM-2 of *Active grounded capacitance multipliers from two VCIIs* (section III): two VCII+
blocks, one cap_cmim C1 and rppd resistors R1 (switched over eight codes) and R2; the line loses
Cn = K·C1·α1α2β1β2 with K = R1/R2, 2.2 + 0.15·n pF at code n.

This is the third cut: every block is transistors on the kit. The core (both VCIIs, C1, R2 with
its 0.15 pF lead on a tap one unit from Y1, and the R1 bank) is drawn by `layout/core.py`; every row of `signoff/albanc.toml`
simulates its extracted netlist, `signoff/crossings.toml` judges code 6's bandwidth ratio at the two
points between the locked corners where it is least (1.08 V, 85 C, rppd high, MIM low, at ss and
ff), and `signoff/core.toml` judges the drawing alone (DRC, LVS, its row).
The other blocks are simulated as schematics with junction areas and estimated wire loads. Against
the second cut, X1's output resistance is above 1.1 MOhm at every corner (VCII #1's cascodes follow
Z1, so the sensor's source sees X1's VDS change), VCII #1's shunts and X cascode are long devices
for X1's offset, and the VR buffer starts through a booster window timed from the bias, which opens
afresh after a lost reference or a power-down.

```
 pixel Rs --+-- LINE (4 pF, bench) ----------------------+-------------> follower -> OUT -> sampling load
            |                                            |
            |  X1 +----------+ Z1   C1 (4 pF)   Y2 +----------+ X2 --+-- R1 bank -- VR <-- VR buffer
            +-----+ VCII+ #1 +--------||--R 20---+ VCII+ #2 +------+  (S, S_B)   (level servo on Y1, Z2)
               +--+ Y1       |                   |       Z2 +--+
               |  +----------+                   +----------+  |
               +--------------------- R2 (18 units) -----------+
 IBIAS -> bias: cascoded mirrors, filtered lines       RST_N, CODE[2:0] -> ctrl (kit cells) -> S[2:0], S_B[2:0]
```

| block | file | what it is |
|---|---|---|
| albanc_vcii | `spice/vcii.spice` | VCII+: a flipped-voltage-follower current sensor at Y copied into X (class A), and an NMOS flipped-voltage-follower buffer from X to Z; currents and buffer sizes are instance parameters |
| albanc_core | `spice/core.spice` | two VCIIs, C1 (4 pF), R2 (17.6 units), the R1 bank: the drawn block (`layout/core.py`) |
| albanc_r1bank | `spice/r1bank.spice` | R1 = (15 + n) rppd units, segments 4ΔR, 2ΔR, ΔR shorted by transmission gates |
| albanc_vr | `spice/vr.spice` | R1's return: a PMOS-input flipped voltage follower, its level servoed so that V(Z2) = V(Y1) of the core and carried along with the line by CFF, 24 fF from OUT |
| albanc_bias | `spice/bias.spice` | cascoded mirrors from IBIAS (10 µA, its pin at 0.58-0.84 V), RC-filtered gate lines, the Y level, PBW for VCII #1's wide sources |
| albanc_follower | `spice/follower.spice` | the column's NMOS source follower (100 µA) |
| albanc_ctrl | `spice/ctrl.spice` | kit standard cells: RST_N low forces code 0 |
| albanc | `spice/albanc.spice` | the top: ports LINE OUT IBIAS CODE0 CODE1 CODE2 RST_N VDD VSS |

## Results

From `bash .ci/run` on a clean clone of 385fae4 (`signoff run signoff/albanc.toml`, 2026-12-25): the
core **extracted** from its drawing (Magic's capacitance), the bias, VR buffer, follower and logic as
**schematics** (kit models, estimated wire loads); signoff's own table words these rows "on the
schematic". tt = typical MOS, 1.2 V, 27 C; the worst of the five locked corners from the same run.
Every row that is missed stands in `signoff/pending` with its reason. The results are listed in the
following table.

| row | limit | tt | worst corner | state |
|---|---|---|---|---|
| line bandwidth at code 6 over the bare line | ≥ 2.5 | 3.79 | 2.67 fast_hot | met |
| the same on the extracted core alone (signoff/core.toml, core_bw) | ≥ 2.5 | 3.79 | 2.67 fast_hot | met: SIGNOFF PASS, DRC clean, LVS match, 17,945 µm² |
| the same at ss and ff, 1.08 V, 85 C, rppd high, MIM low (signoff/crossings.toml) | ≥ 2.5 | | 2.507 ff (2.585 ss) | met: SIGNOFF PASS |
| peaking, top code, 10 kΩ | ≤ 1 dB | 0.05 dB | 1.27 dB fast_cold | missed |
| peaking, top code, 100 kΩ | ≤ 1 dB | 0 dB | 0.01 dB slow_hot | met |
| peaking, mid code, 2 kΩ | ≤ 1 dB | 1.07 dB | 2.12 dB fast_cold | missed |
| peaking, 30 mismatch samples at tt | ≤ 1 dB | top 10k 0.26, top 100k 0, mid 2k 1.39 dB (worst samples) | | mid 2k missed |
| cancelled capacitance, code 4, 1 MHz | 2.38 to 3.22 pF | 2.435 pF | (tt only) | met |
| every code within 15% | ≤ 15% | 13.7% | (tt only) | met |
| code steps (project rows) | 0.10 to 0.18 pF | 0.123 to 0.127 pF | (tt only) | met |
| THD, 160 mVpp at 1 MHz, code 4 | ≤ -40 dB | -72.0 dB | -52.5 dB fast_hot | met |
| added noise, 1 kHz to 20 MHz, code 4 | ≤ 300 µV at slow_hot | | 414 µV slow_hot | missed |
| supply current | ≤ 1.2 mA | 0.692 mA | (tt only) | met |
| settling ratio, 100 mV step, code 6, 10 kΩ, to the line's final level | ≥ 2 | 2.79 | 2.25 slow_hot | met |
| settling ratio at 100 kΩ, to the line's final level (project row) | ≥ 2 | 0.157 | 0.151 slow_cold | missed |
| line DC gain at 10 kΩ (project row) | ≥ 0.99 | 0.9914 | 0.9910 fast_hot | met |
| local loops' least phase margin, every code at 10 kΩ and top code at 100 kΩ | ≥ 45° | 51.9° | 46.9° fast_cold | met |
| the same over the codes at 10 kΩ (project row) | ≥ 45° | 51.9° | 46.9° fast_cold | met |
| main loop's gain margin, top code, 100 kΩ | ≥ 1 dB | 3.16 dB | 2.02 dB fast_cold | met |
| start-up (worst of 10 kΩ and 100 kΩ, RST_N high and released at 6 µs) | ≤ 20 µs | 8.3 µs | 15.3 µs slow_cold | met |
| start-up after 10 µs off, supply and IBIAS or IBIAS alone (project row, restart bench) | ≤ 20 µs | 13.7 µs | 18.0 µs slow_cold | met |
| saturation margin (project row, sat bench) | ≥ 0 mV | 49.0 mV | 2.9 mV slow_hot | met |
| DC current out of X1 at 100 kΩ (project row) | within ±0.5 µA | -0.27 µA | -0.27 µA tt | met |
| the same over 30 mismatch samples at tt (project row) | within ±1.5 µA | -1.80 to +1.02 µA | | missed (one sample; sigma 0.79 µA over 100 seeds) |
| stretch: bandwidth ratio at code 7 | ≥ 4 | 4.12 | (tt only) | met |
| model against transistors: Cn at 1 MHz, worst of eight codes | ≤ 10% | 1.75% | 2.41% fast_hot | met (model, VCIIs fitted in the extracted core) |
| the model's Cn at code 4 (project row, the code law) | 2.38 to 3.22 pF | 2.402 pF | (tt only) | met (model) |
| logic bench failures and unknown outputs under reset | 0, 0 | 0, 0 | (no corner) | met (RTL in Icarus, kit cells in ngspice at tt) |
| logic through the stock flow: setup, hold slack, violations | ≥ 0, ≥ 0, 0 | 4.99 ns, 0.417 ns, 0 | slow and fast Liberty, 5% derate | met (routed) |

At DC the canceller loads the line with X1's output resistance alone (C1 blocks DC): 1.10-1.22 MOhm
over the corners (bench dcgain), so the line's DC gain from the pixel is 0.991-0.992 at 10 kΩ and
0.919-0.925 at 100 kΩ; the DC shift at 100 kΩ is -27 mV at tt and -23 to +1 mV at the other corners
(startup bench).
The level loop of the VR buffer has its unity gain at 16-30 kHz (loops bench). A line step moves the
loop's null, because Y1 moves with the line (design review R34), and sends the step's charge through
R2, which the loop gives back. CFF, 24 fF from OUT (the follower's copy of the line) to the loop's
node G, takes most of the first at 10 kΩ; at 100 kΩ what is left is a tail of 0.3 to 4.7 mV 5 µs
after the edge. The settle bench judges each line to its operating point at the new pixel level, its
final level; so judged, a 100 kΩ step settles slower than on the bare line at four corners and 1.10
times as fast at slow_hot (fails).
At the worst crossing for peaking (ss, 1.32 V, -20 C, rppd bcs, MIM wcs) top code at 10 kΩ peaks
1.84 dB and mid code at 2 kΩ 2.55 dB, and VCII #1's Y sensor has 41.7° at top code with 10 kΩ
(`signoff sim` of the peak and loops benches on a configuration that adds the crossing as a corner,
extracted, the tree of 385fae4, 2026-12-25; not part of the CI run; both listed in `signoff/pending`).
X1's DC current over mismatch has a mean of -0.24 µA and a sigma of 0.79 µA (seeds 1 to 100 of the
dcgain deck at tt, extracted, the tree of 385fae4), so whether the 30 samples stay within ±1.5 µA
depends on the draw, which moves whenever the drawing renumbers the extracted devices (design note on
X1's DC current over mismatch).

The datasheet, `docs/datasheet.md` (`make datasheet`), was generated on the second cut and has not
been regenerated for this one; it has the pins, the operating range, every row
with its tt and worst figure, the curves (line response at each code, Cn against code over corners,
bandwidth ratio, the stability map's safe region, noise, THD, step response) and the mode runs. The
drawn core (`make layout`): ![core layout](docs/layout.png)

Records (not CI gates; extracted core, 2026-12-24). `runs/corners.md`, `runs/stabmap.md` and
`runs/model-records.md` were made on the second cut and were not rerun for this one, and neither was
`runs/modes.md`; a partial mode run on the third cut is in `runs/third-cut-rows.md`. `runs/corners.md` (`make corners`: 80 PVT points,
thd and noise at each MOS corner's worst points, 30 mismatch samples at slow_cold and slow_hot; 188
failures listed, most of them peaking with the MIM at wcs and cold) and `runs/modes.md` (`make modes`:
code change, IBIAS = 0 and the current kick pass at every corner; the 3.5 pF line at top code fails
as the documented limit; the 160 and 300 mV steps fail at slow_cold and fast_hot). On the VCII model
(its parameters fitted in the extracted core at each corner): `runs/stabmap.md` (`make stabmap`:
codes 0-7 by sources 1 kΩ to 1 MΩ on 3.5, 4 and 5 pF lines at tt, fast_cold and slow_cold, every
point over 1 dB listed, fifteen points rerun on the transistors within 0.16 dB of peaking) and
`runs/model-records.md` (`make model-records`: THD against amplitude, the largest linear step at
each code).

## Use

    make typ     # every bench of the canceller at tt (signoff sim), printing its figures
    make layout  # the drawn core: build/layout/albanc_core.gds (never committed) and docs/layout.png
    make pex     # DRC, LVS, extraction and the core's row on the drawn core (signoff/core.toml)
    make corners # PVT crossings and mismatch at slow corners, recorded in runs/corners.md
    make modes   # the design review's mode runs, recorded in runs/modes.md
    make osdi    # the VCII model, model/vcii.va, compiled by OpenVAF into build/osdi/
    make model   # the model bench at tt: both VCIIs fitted in the core, the model against the transistors
    make stabmap # the stability map on the model, recorded in runs/stabmap.md
    make model-records  # THD against amplitude and the largest linear step, runs/model-records.md
    make logic   # the code logic's Icarus bench and reset test (rtl/albanc_ctrl.sv)
    make flow    # the code logic through the kit's stock OpenROAD flow (flow/), its slacks
    make datasheet      # docs/datasheet.md and its plots, from the last make test and the records
    make test    # what CI runs: the scripts' tests, the pending list, then signoff run on every configuration

Also: `make tables` (gm/ID tables of sg13_lv, read by `design/size_*.py`), `make blocks` (each
block on its own bench).

Tools it needs: ngspice (45, with OSDI), the IHP SG13G2 kit under `$PDK_ROOT`, python3 with numpy,
scipy, matplotlib and gdstk, a python with KLayout's module in `$PYTHON_EXE` (the kit's PCells),
OpenVAF, Icarus Verilog, the stock OpenROAD flow under `$FLOW_HOME` (yosys, openroad), and
`signoff`, the project's sign-off command. `make test` runs the known-answer tests of the measurement
scripts (`tests/`), prints the pending list, then runs
`signoff run` on signoff/core.toml, signoff/crossings.toml and then signoff/albanc.toml: its last
line is signoff's verdict on the whole IP. **Only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that all that failed is on
the pending list.

## Where things are

- `bench/`: the canceller's benches (`cancel`, `codes`, `bw`, `peak`, `thd`, `noise`, `startup`,
  `restart`, `settle`, `loops`), one fixture with the pixel model, the line, the sampling load and the bare line
  on its own supply; `bench/block/`: each block's own bench and the delay-budget bench;
  `bench/model.py` (the model bench), `bench/stabmap.py`, `bench/model_records.py`, `bench/logic/`
  (the logic's Icarus bench and its ngspice check of the kit cells), `bench/flow.py`,
  `bench/datasheet/` (the datasheet's own decks), `bench/configfiles.py` (a configuration and the
  files it includes, for the scripts that read the cells or rows).
- `model/vcii.va`: the VCII+ model (OpenVAF); `rtl/albanc_ctrl.sv`: the code logic; `flow/`: its
  stock OpenROAD flow (config, constraints, one script).
- `signoff/`: `albanc.limits.toml` and `core.limits.toml` (the locked rows, copied unchanged),
  `albanc.toml` (benches, the project's rows, planted faults), `albanc.cells.toml` (the cells as the
  sign-off simulates them, included by `albanc.toml` and `crossings.toml`), `crossings.toml` (code
  6's bandwidth at the two points between the locked corners), `core.toml` (the drawn core alone),
  `pending`.
- `tests/faults/`: planted bugs (patches that the sign-off applies to a copy); `tests/test_restart.py`
  and `tests/test_settle.py`: known answers of the restart and settle benches' scripts.
- `docs/review.md`: the design review's findings and their tests; `docs/notes/`: design failures met
  on the way; `doc/design_review.rst`: the second review's cases; `runs/`: recorded attempts and
  records; `docs/datasheet.md`: the datasheet (generated by `docs/datasheet.py`).
