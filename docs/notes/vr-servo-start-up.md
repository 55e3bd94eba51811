# VR level servo: start-up booster, and the slow loop that was not built

## 1. Design

The VR buffer's level servo holds V(Z2) = V(Y1) at DC, so that no DC current flows in R2 and X2's
offset does not reach the line (design review R14). An OTA compares Z2, through a 1 MΩ and 1 pF
filter, with Y1 and drives the gate G of the output follower XM1, with 4 pF of MIM on G. The loop's
unity gain is 25 kHz at tt.

While the IP starts, a booster is switched onto G for a window timed from the bias. The booster is
three copies of the servo's OTA (every device repeated with m = 3), so it runs at the OTA's own
current density and nulls at the same point. During the window a switch also shortens the Z2 filter
from 1 MΩ to 0.25 MΩ. The loop then runs four times faster, and it hands over to the plain
loop without moving the line.

The window opens when PB forms: a PMOS on PB charges 1.2 pF from 0 V, and an inverter on that node
opens the switches when it crosses its threshold. RST_N plays no part. A detector on PB holds the
node at 0 V while the PMOS units carry no current, so the window opens afresh after a lost reference
or a power-down (design note on start-up after a short power-down). The following table gives the
level loop in both states (loops bench, and the same AC run with the window held open, 2026-12-24)
and the time at which the window closes after the supply reaches 90% in the startup bench's 100 kΩ
run with RST_N high (a copy of that run with the window's nodes saved, 2026-12-25). Both are on the
extracted core with the VR buffer as a schematic.

| corner | plain loop, unity gain | plain loop, margin | window open, unity gain | window open, margin | window closes |
|---|---|---|---|---|---|
| tt | 24.9 kHz | 80.7° | 101 kHz | 84.6° | 22.7 µs |
| slow_cold | 20.3 kHz | 77.6° | 82 kHz | 80.0° | 28.9 µs |
| slow_hot | 15.1 kHz | 83.7° | 61 kHz | 85.4° | 28.3 µs |
| fast_hot | 26.9 kHz | 85.1° | 110 kHz | 88.7° | 17.9 µs |
| fast_cold | 30.2 kHz | 71.5° | 125 kHz | 77.1° | 21.1 µs |

The booster's input on Y1 goes through 0.25 MΩ, because its 0.2 pF of gate on Y1 took 8° from
VCII #1's sensor loop.

## 2. Results

The table gives the rows that the VR buffer touches, each from signoff sim of its bench at every
corner (extracted core, VR buffer as a schematic, 2026-12-24). Start-up is the worst of four runs:
10 kΩ and 100 kΩ, each with RST_N high and with RST_N released 6 µs after start. The settle bench of
that day judged each line to its own level 2 µs after the step at 10 kΩ and 5 µs after it at
100 kΩ, while the level servo's tail was still moving.

| corner | startup (at most 20 µs) | settle ratio, to the level 2 µs after the step (at least 2) | settle ratio at 100 kΩ, to the level 5 µs after the step (at least 2) | sat margin | least loop margin |
|---|---|---|---|---|---|
| tt | 10.6 µs | 2.63 | 1.18 | 49.0 mV | 52.3° |
| slow_cold | 14.9 µs | 2.76 | 1.24 | 30.7 mV | 56.2° |
| slow_hot | 13.0 µs | 2.65 | 1.85 | 22.4 mV | 52.4° |
| fast_hot | 6.7 µs | 2.87 | 1.69 | 11.1 mV | 48.4° |
| fast_cold | 14.7 µs | 2.99 | 0.76 | 43.1 mV | 56.1° |

Judged to the line's final level, a 100 kΩ step settles slower than on the bare line at tt,
slow_cold, fast_hot and fast_cold (ratio 0.151 to 0.170) and 1.10 times as fast at slow_hot, against
at least 2 (fails). At 10 kΩ the ratio is 2.79 at tt and 2.25 at slow_hot, its worst corner (met).
Both are from the settle bench, which judges each line to its operating point at the new pixel level
(CI run of 385fae4, 2026-12-25, extracted core; design note on the line's last millivolt).

The noise at slow_hot is 436.2 µV against 435.45 µV before. The shorter NB filter lets more of NB's
noise through (the bias's MP2 and MN1 rose by 0.7 µV each, XMRF gives 15.7 µV), and the booster gives
about 14 µV through its gates on Z2's filter and on Y1 (XRY 10.4 µV, the booster's pair 6.0 and
4.1 µV, its tail 5.3 µV). The supply current rises by the booster's 0.27 µA.

## 3. What failed

### 3.1 Start-up of the plain loop

At 100 kΩ the start-up band of 5 mV is 50 nA out of X1, which is 0.3 mV of V(Z2) − V(Y1) across R2
(6.1 kΩ). The plain loop has to settle to that from the 100 mV by which G starts off at slow_hot,
with a time constant of 7 to 11 µs. The start-up row read 48.2 µs at slow_hot in the signoff run of
the second cut. Shortening the NB filter (section 4) gave 38.6 µs at slow_hot and 25.9 µs at
slow_cold (startup bench, 2026-12-24).

### 3.2 A boost of the same OTA's current moved its null

The first booster made the OTA's tail four times larger during the window. The boosted loop nulled
at 0 mV and the plain loop at −2.1 mV at tt, because the plain OTA's DC gain is about 31 and G sits
80 mV above its mirror diode. At the hand-over the line moved by 25 mV at 100 kΩ, and start-up took
31.9 µs at tt. Copies at the same current density null at the same point: with the booster held on, V(Z2) − V(Y1)
at the operating point moved by 34 µV at tt and 17 µV at slow_hot.

### 3.3 Kicks at the hand-over

Three kicks were found and removed, each by a start-up run at 100 kΩ:

- Switching the booster's tail off put the charge of its sources on G, 4 mV. The booster now runs
  all the time and only its output is switched.
- A plain NMOS switch from G to the booster's output has its source near VSS once open and conducts
  nanoamperes at fast_hot. The switch is a T-switch whose middle node a PMOS holds at VR, so the half
  on G sits at VGS = −0.33 V and leaks 40 fA.
- The channel charge of switches of 0.5 µm by 0.5 µm and 0.5 µm by 2 µm moved G by 0.4 mV and
  0.8 mV. Both halves are now 0.15 µm by 0.13 µm.

### 3.4 The boosted loop rang at fast_cold

With the Z2 filter's pole at 160 kHz, the boosted loop had 50° at fast_cold and rang for 15 µs after
the bias came up (start-up 25.4 µs). The switch across 0.75 MΩ of the filter moves the pole to
640 kHz during the window only. The plain loop keeps the 160 kHz filter.

## 4. The NB filter

XMRF into XMCF filters the sink's gate, and at 9 µs it was the last node to settle at start-up
(design review R23). XMRF is now 16 µm long instead of 80 µm, which gives 0.45 µs at fast_cold to
1.82 µs at slow_hot from the operating point's on-resistance and capacitance.

## 5. The loop under 500 Hz

A loop of 500 Hz or less was asked for, so that the tail that a 100 mV step leaves at 100 kΩ stays
under a tenth of the 1% band (design review R22). It was not built, for the two reasons below.

A loop of 500 Hz with 8 pF on G has an effective transconductance of 27 nS, and any DC current into
G sets a static error of that current over 27 nS. The table gives XM1's gate current at its operating
point, the static error that follows, and the line shift at 100 kΩ.

| corner | XM1 gate current | static error | line shift at 100 kΩ |
|---|---|---|---|
| slow_hot | 7.7 pA | 0.29 mV | 5 mV |
| tt | 21 pA | 0.78 mV | 13 mV |
| fast_cold | 45 pA | 1.7 mV | 27 mV |
| fast_hot | 66 pA | 2.4 mV | 40 mV |

At 27 nS and a gm/ID of 5 or more, the OTA's output stage carries 5 nA or less. The kit's
low-voltage NMOS conducts about that much with VGS = 0 at fast_hot. The table gives the drain current
at VGS = 0 and VDS = 0.4 V.

| device | fast_hot | slow_hot | tt |
|---|---|---|---|
| sg13_lv_nmos, 2 µm by 2 µm | 11.3 nA | 1.2 nA | 0.36 nA |
| sg13_lv_nmos, 0.5 µm by 8 µm | 1.5 nA | 0.15 nA | 0.05 nA |
| sg13_lv_nmos, 0.15 µm by 20 µm | 0.93 nA | 0.03 nA | 0.02 nA |
| sg13_lv_pmos, 0.15 µm by 20 µm | 2.8 pA | 0.05 pA | 0.01 pA |

An OTA with a tail of 3.8 to 6.8 nA on 8 pF was simulated in the IP: V(Z2) − V(Y1) was −10.2 mV at
tt and −37.4 mV at slow_hot, and at fast_hot its mirror output conducted 5.7 nA at VGS = 0 and G fell
to 35 mV. A slow loop would need a hold node that XM1's gate does not load, with a buffer filtered
into G at a few kHz so that its noise stays off VR, and an output stage of 20 nA or more, which at
500 Hz means a hold capacitor of about 32 pF (21,000 µm² of MIM). The booster above would then serve
its start-up unchanged.

The servo's OTA gives about 128 µV of the noise at the line at slow_hot (MPA, MPB, MNA, MNB and RF,
noise bench), because its input noise reaches G up to the loop's unity gain. A slower loop would
also remove most of that.
