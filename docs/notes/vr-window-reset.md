# Start-up after a short power-down: the booster window did not reopen

**What failed.** The restart bench powers the IP up, lets it settle for 60 µs, takes the supply and
IBIAS to 0 over 1 µs, holds them off for 10 µs and brings them back over 100 ns (code 6, RST_N and the
code pins on the IP's supply). It is judged by the start-up row, counted from the return at 90%
(project row startup_return, at most 20 µs, the worst of its runs). On the third cut the 100 kΩ run
read 25.5 µs at tt and 37.5 µs at slow_hot, and the row was missed at every corner (`signoff sim
signoff/albanc.toml restart`, extracted core, other blocks as schematics, 2026-12-25). The table
gives each run.

| corner | 10 kΩ | 100 kΩ | 100 kΩ, IBIAS alone off |
|---|---|---|---|
| tt | 16.0 µs | 25.5 µs | not run |
| slow_cold | 20.5 µs | 31.1 µs | 25.7 µs |
| slow_hot | 23.9 µs | 37.5 µs | not run |
| fast_hot | 5.8 µs | 18.6 µs | 22.5 µs |
| fast_cold | 11.1 µs | 26.4 µs | 31.7 µs |

The first power-up from 0 V met the row at every corner, and the startup bench runs only that case.

**Cause.** The VR buffer's start-up window is node W: XMPC charges XCW from PB, and the window closes
when W crosses the threshold of the inverter XMI1P/XMI1N. In operation W sits at VDD. When the
supply falls nothing empties XCW: W follows VDD down through XMPC's drain junction and holds about
0.3 to 0.4 V. On the return the window therefore closed within a few microseconds, with the line at
100 kΩ still far from its level, and the plain level loop (15 to 30 kHz) took the rest. With IBIAS
alone off, PB rises to VDD and W stays at VDD, so no window opens at all.

**Fix.** A detector on PB holds W at VSS whenever the PMOS units carry no current. XMPQ (about an
eighth of a unit on PB) pulls node Q up against four long NMOS in series (0.15 to 0.44 µA, under a third of
XMPQ's current at every corner). Q drives an inverter whose output RW gates a stack of two small
NMOS on W. While PB is off, because the reference is missing or the supply is coming back, RW is
high and W is held at VSS. Once PB forms, W charges from 0 V, so every return of the bias opens a
whole window. A first cut of the pull-down, one 0.15 µm by 20 µm device, carried 1.7 µA at fast_cold
against XMPQ's 1.4 µA and held W at VSS until about 13 µs after power-up there (window closing at
36 µs instead of 21 µs).

**Result.** The restart bench on the fixed circuit (same command, 2026-12-25) gives the following
figures.

| corner | 10 kΩ | 100 kΩ | 100 kΩ, IBIAS alone off | first power-up, 100 kΩ, same run |
|---|---|---|---|---|
| tt | 8.5 µs | 13.6 µs | 11.2 µs | 11.0 µs |
| slow_cold | 11.4 µs | 18.3 µs | 15.9 µs | 16.7 µs |
| slow_hot | 10.8 µs | 16.8 µs | 11.8 µs | 13.2 µs |
| fast_hot | 5.8 µs | 9.7 µs | 7.8 µs | 9.0 µs |
| fast_cold | 11.2 µs | 16.3 µs | 15.0 µs | 15.0 µs |

The window now closes 18.7 to 29.1 µs after the return, within 0.8 µs of the first power-up's
window (copies of the startup and restart decks with W saved, 2026-12-25). With the supply off, the 100 kΩ return still
takes 0.8 to 3.6 µs longer than the first power-up of the same run, while the window closes at the
same time; that difference was not traced further.

The startup bench's first power-up moves by 0.1 µs at most (10.24 µs at tt, 16.05 µs at slow_cold),
and the supply current rises by 0.2 to 0.5 µA, the detector's pull-down. The noise at slow_hot reads
401.9 µV and the saturation margin 5.0 mV, as before (startup, noise and sat benches, same day).
