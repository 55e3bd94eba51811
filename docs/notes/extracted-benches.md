# The canceller's benches on the extracted core

signoff/albanc.toml lists the drawn core (`albanc_core`) as a leaf cell with its layout and
`parasitics = "c"`, so every row of the IP simulates the core's extracted netlist (Magic's
capacitance, no estimated wire loads); bias, VR buffer, follower and logic stay schematics. Runs at
tt with `signoff sim signoff/albanc.toml BENCH --corner tt`, extracted and `--schematic` (the view
that LVS compares: spice/core.spice, vcii.spice and r1bank.spice without their wire-load
estimates), on the second cut as committed; every figure below is from those runs, kit models.

## 1. Benches that named the core's devices

**What failed.** The extracted netlist is flat and renumbers its devices (X0, X1, ...). The sat
bench saved [vds] and [vdss] of the VCIIs' devices by name, settle probed X1's current as MP3's and
MN3C's drain currents by name, the loops bench broke its loops at XMN2, XMN6 and XC1 by name, and
the noise bench printed each device's share by name: none of those names exists in the run.

**Cause.** The extraction keeps the schematic's port order and net names (an inner net n of XV1 is
xv1_n) but not its device names. For sat, ngspice offers no way round a save by name: `save` takes no
wildcard (`@n.xdut.xcore.x*.nsg13_lv_nmos[vds]` makes one empty vector); `show n : vds vdss` lists
every device but cuts names to 21 characters (`n.xdut.xcore.xv1.xmn3` and `...xmn3c` read alike) and
gives one instant; probing whether a device exists (`let w = @dev[w]`) prints "Error: no such device"
for each miss, which voids a sign-off run; `shell` plus `source` of a generated control file replaces
the circuit.

**Fix.** One map, `CoreMap` in bench/loops.py, used by loops, sat and noise: the core's schematic
view is flattened with the extraction's net names, and an extracted device of the same model on the
same nets (a MOS's drain and source either way round) is a piece of that schematic device; the pieces'
widths must add up to W times m within 1%, their lengths must be the schematic's, and a MIM's area
must match. On the drawing of the second cut as committed, each of the 26 schematic MOS and the MIM
is found (460 extracted MOS), and the 28 extracted MOS that no schematic device owns all have every
terminal on one net (dummies).
- loops: each break is found by its nets and all its pieces are cut together behind one probe
  (xv1's XMN2: four pieces, xv1's XMN6: eight); a break that can't be found, or is found in part,
  stops the bench with the device, its nets and the sizes.
- sat: the deck saves every device number below 4000 under either MOS model and drops the empty
  names with `remzerovec`; sat.py names each piece by its schematic device, judges it in that
  device's group, leaves dummies out and stops on any other MOS that no schematic device owns, or on a
  group MOS that was not saved (a core past the bound).
- settle: X1's current is the line node's balance in the bench, I(CLINE) - I(RS), so it includes
  the IP's own loading of the line. On the schematic its peak change reads 4% under MP3's drain
  current less MN3C's (12.94 against 13.50 µA up, 12.14 against 12.68 µA down; the DC before the
  edges agrees to 1 nA). peak_ix1_ua is printed, not judged.
- noise: the pieces of one schematic device add in power under that device's name; rppd units
  (merged in series by LVS) and the extraction's parasitics keep the extraction's names.

## 2. The settle row on the extracted core

**What failed.** function_settle at tt: ratio 0.416 extracted against 2.78 on the schematic (limit
2). The line settles to 1% in 362 ns (up) and 446 ns (down) against 63 and 67 ns.

**Cause.** After the 100 mV step the extracted line overshoots by 1.7 mV and creeps back over about
1 µs (851.7 mV at 50 ns after the edge, 849.2 mV at 2 µs); the schematic's tail is a quarter of it.
The drawn core puts 19.8 fF between LINE and VBY and 3.6 fF between LINE and VBX. VBY is the
sensor's gate line behind a 200 kΩ, 2 pF filter: the step moves it by about 1 mV, which moves Y1's
level by as much; across R2 (6 kΩ) that is about 0.17 µA out of X1, 1.7 mV on the line through 10 kΩ,
and it decays with the filter. With those two capacitors taken out of the extracted netlist (the same
run's deck, plain ngspice) the ratio is 2.62 and the overshoot 2.4%.

**Fix (layout, not in these benches).** Keep LINE off VBY and VBX in the drawing (spacing or a VSS
shield between them, to a few fF), or give VBY and VBX a stiffer filter. The bench judges the line as
before.

## 3. The planted fault on the drawn bank

**What failed.** With `build = "make layout"` the fault dead_lsb_switch (the dR switch's PMOS gate
on VSS) did not build: layout/core.py stops with "port S0 reaches no device", since S0 drives only
that gate. A build that fails is no catch.

**Cause.** Any slip that ties one of the bank's gates to a rail leaves a port of the drawn core
unconnected, which the layout script refuses.

**Fix.** The patch now swaps the dR switch's gate lines (S0_B on the PMOS, S0 on the NMOS): the LSB
switch no longer follows its code, the dR segment is shorted when bit 0 is set and in when it is
clear, codes 2k and 2k+1 trade places, and both lines still reach a device, so the core is drawn and
extracted with the slip.

## 4. Loops decks on a core whose ports moved

**What failed.** When spice/albanc.spice gained a port of the core before the core was redrawn,
every loops deck stopped in ngspice with "Too many parameters for subcircuit type albanc_core_t".

**Cause.** The extracted core has the ports of its drawing; loops.py builds its own decks from the
netlist that ran and the level above, so signoff's own check of a deck's cells does not reach them.

**Fix.** loops.py compares the number of nets that each instance in spice/albanc.spice connects with
the ports of that cell in the netlist, and stops with both counts and "make layout".
