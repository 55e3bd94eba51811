* ==========================================================================
* vr.spice: VR buffer, R1's return with its level servo
* ==========================================================================
* VR carries all of X2's signal current back through R1, so it sinks and sources 20 uA at 100 Ohm or
* less to 50 MHz (design review R6). Its level is servoed so that V(Z2) = V(Y1) at DC: no DC current
* flows in R2, and X2's own offset is nulled with it (design review R14). Z2 low lifts G, hence VR,
* X2 and Z2.
*
* The level loop runs at 25 kHz at tt. While the IP starts, a booster of three more copies of the
* servo's OTA is switched onto G and a switch shortens the Z2 filter, so the loop runs near 100 kHz.
* The window is timed from the bias, never from RST_N, and opens afresh whenever PB loses its current
* (no reference, or the supply off and back). The booster's devices run at the OTA's own
* current density, so both loops null at the same point and the hand-over leaves the line where it
* is. A loop under 1 kHz was not built because XM1's gate current (8 to 66 pA over the corners) holds
* it off its null (design note on the VR level servo's start-up booster).
*
* Y1 moves with the line (VCII #1's sensor carries the current that cancels X1's output conductance),
* so the null of V(Z2) - V(Y1) moves with it: G must rise 1.9 to 8.9 mV a volt of the line over the
* corners (operating points at 10 kOhm, code 6), which the loop alone reaches only after tens of
* microseconds. CFF moves G with the line and the loop finishes the rest. It is driven from OUT, the
* follower's copy of the line, so that the line does not carry its 24 fF. One capacitor can't match
* every corner: at 100 kOhm what is left is still a tail (settle_100k, signoff/pending).
.subckt albanc_vr VR Y1 Z2 OUT PB NB VDD VSS
* loop break: level, gate of XM1
* loop break: fvf, gate of XM2

* ---- level servo: OTA from Z2 against Y1 onto G ----
XMPT  ot  PB  VDD VDD sg13_lv_pmos w=0.15u l=4u         $ tail 0.09 uA: sets the level loop (25 kHz at tt) and G's slew
XMPA  oa  y1f ot  ot  sg13_lv_pmos w=2u    l=20u        $ W/L 0.1: 45 nA in moderate inversion lowers gm/ID, not the slew; 40 um2 because the pair's offset reaches X1 through R2 (0.16 uA a mV); on the filtered Y1, as its copies
XMPB  g   z2f ot  ot  sg13_lv_pmos w=2u    l=20u        $ output side, on the filtered Z2
XMNA  oa  oa  VSS VSS sg13_lv_nmos w=1u    l=16u        $ long L for gds and flicker; W/L 0.06 keeps VDS over VDS,sat at fast_hot; 16 um2 for the offset
XMNB  g   oa  VSS VSS sg13_lv_nmos w=1u    l=16u        $ mirror output at G (0.3 to 0.4 V)
XCG   g   VSS         cap_cmim     w=44u   l=44u        $ 2.9 pF: with CGU, 4 pF of MIM holds the loop within 10% over corners (design review R16)
XCGU  VDD g           cap_cmim     w=27u   l=27u        $ 1.1 pF to VDD: the supply ramp puts G near its final 0.27 of VDD
XCFF  g   OUT         cap_cmim     w=3.95u l=3.95u      $ 24 fF, bottom plate on OUT: G moves about 4.9 mV a volt of the line (tt), between the null's 1.9 and 8.9; 35 fF from the line over-corrected fast_hot

* ---- Z2 filter ----
* 1 MOhm into CF, a 160 kHz pole that keeps the canceller's signal on Z2 off G. During the start-up
* window XMSF shorts XRFB, which moves the pole to 640 kHz: at 160 kHz the boosted loop had 50
* degrees at fast_cold and rang at start-up.
XRFA  Z2  z2m VSS     rhigh        w=0.5u  l=92u        $ 0.25 MOhm
XRFB  z2m z2f VSS     rhigh        w=0.5u  l=276u       $ 0.75 MOhm
XMSF  z2m wb  z2f VSS sg13_lv_nmos w=0.15u l=0.13u      $ open: VGS -0.27 V, VDS near 0
XCF   z2f VSS         cap_cmim     w=16.3u l=16.3u      $ 0.4 pF: with the pairs' gates about 1.3 pF, as before they grew

* ---- start-up window ----
XMPC  w   PB  VDD VDD sg13_lv_pmos w=0.15u l=18u        $ about 20 nA into CW once PB forms
XCW   w   VSS         cap_cmim     w=28.3u l=28.3u      $ 1.2 pF: the window closes 18 to 29 us after start over the corners
XMI1P wb  w   VDD VDD sg13_lv_pmos w=0.15u l=4u         $ long L: W crosses the threshold slowly, so the crossover current stays small
XMI1N wb  w   VSS VSS sg13_lv_nmos w=0.15u l=4u

* ---- window reset ----
* While PB carries no current (no reference, or the supply coming back), RW holds W at VSS, so each
* return of the bias opens a whole window. XCW has no other way down: through a short power-down W
* keeps 0.3 to 0.4 V, enough to close the window within microseconds of the return.
XMPQ  q   PB  VDD VDD sg13_lv_pmos w=1u    l=2u         $ about an eighth of a unit: 1.3 to 1.4 uA to spare once PB forms
XMNQ1 q   VDD q1  VSS sg13_lv_nmos w=0.15u l=20u        $ pull-down without PB: four in series, 0.15 to 0.44 uA, under a third of XMPQ's at every corner
XMNQ2 q1  VDD q2  VSS sg13_lv_nmos w=0.15u l=20u
XMNQ3 q2  VDD q3  VSS sg13_lv_nmos w=0.15u l=20u
XMNQ4 q3  VDD VSS VSS sg13_lv_nmos w=0.15u l=20u
XMQP  rw  q   VDD VDD sg13_lv_pmos w=0.15u l=1u         $ inverter: RW high while PB is off
XMQN  rw  q   VSS VSS sg13_lv_nmos w=0.15u l=1u
XMR1  w   rw  wr  VSS sg13_lv_nmos w=0.15u l=2u         $ stack of two: empties CW in under 0.5 us, leaks about 2 nA at fast_hot against XMPC's 20 nA
XMR2  wr  rw  VSS VSS sg13_lv_nmos w=0.15u l=2u

* ---- booster: three copies of the OTA ----
* The booster always runs, and only its output is switched. Switching its tail off gave G a kick of
* 4 mV from the charge on its sources.
XMPTB otb PB  VDD VDD sg13_lv_pmos w=0.15u l=4u   m=3   $ 0.27 uA
XRY   Y1  y1f VSS     rhigh        w=0.5u  l=92u        $ 0.25 MOhm keeps the pairs' 1.2 pF of gate off Y1 (0.2 pF on Y1 cost VCII #1's sensor 8 degrees)
XMPAB oab y1f otb otb sg13_lv_pmos w=2u    l=20u  m=3
XMPBB gb  z2f otb otb sg13_lv_pmos w=2u    l=20u  m=3
XMNAB oab oab VSS VSS sg13_lv_nmos w=1u    l=16u  m=3
XMNBB gb  oab VSS VSS sg13_lv_nmos w=1u    l=16u  m=3

* ---- booster switch ----
* A T-switch: open, its middle node sits at VR, so XMSG1 holds VGS -0.33 V and leaks femtoamperes
* into G. An NMOS with its source near VSS conducts nanoamperes at fast_hot. Both halves are minimum
* size to keep their channel charge off G.
XMSG1 g   wb  gm  VSS sg13_lv_nmos w=0.15u l=0.13u
XMSG2 gm  wb  gb  VSS sg13_lv_nmos w=0.15u l=0.13u
XMPGT gm  wb  VR  VDD sg13_lv_pmos w=0.3u  l=0.5u

* ---- output: PMOS-input flipped voltage follower ----
XM1   d   g   VR  VR  sg13_lv_pmos w=60u   l=0.35u ng=6 $ 30 uA at gm/ID 19: gm1 sets Rout and most of VR's noise
XMS   d   nbf VSS VSS sg13_lv_nmos w=2u    l=2u    m=3  $ three NMOS units: M1's 30 uA
XM2   VR  d   VSS VSS sg13_lv_nmos w=6u    l=0.25u ng=2 $ shunt, 40 uA idle: D at 0.42 V leaves M1 0.25 V
XMPS  VR  PB  VDD VDD sg13_lv_pmos w=8.5u  l=2u    m=7  $ seven PMOS units, 70 uA: sources 20 uA before M2 starves

* ---- NB filter ----
* The sink's gate is filtered locally because NB's own noise would reach VR times gm_s/gm1. The filter
* is kept at 2 us or less (0.45 to 1.82 us over the corners): at 9 us it was the last node to settle
* at start-up (design review R23).
XMRF  NB  VDD nbf VSS sg13_lv_nmos w=0.5u  l=16u        $ triode, 97 to 421 kOhm over the corners
XMCF  VSS nbf VSS VSS sg13_lv_nmos w=10u   l=10u   m=4  $ 4.3 to 4.6 pF at NB's level

* ---- decoupler ----
* Codes 0, 2, 4 and 6 close the R1 bank's dR switch, whose N3 side (its junctions and wiring, and
* the 2dR switch's through N3 when that is closed too) then sits on VR undamped. CD is sized for
* that load: at 1.94 pF the FVF kept 40.7 degrees at code 0, fast_hot (loops bench).
XCD   VR  cd  cap_cmim     w=45u   l=45u                $ 3.0 pF: RD*CD's zero at 150 MHz, under the FVF's unity gain with the switches closed: 49 degrees or more at every code and corner
XRD   cd  VSS VSS          rppd    w=1u    l=1.055u     $ 341 Ohm damps CD against the FVF's inductive output
.ends albanc_vr
