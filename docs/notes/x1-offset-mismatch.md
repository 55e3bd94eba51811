# X1's DC current over mismatch at tt (design review R24)

**What failed.** The project row dc_current_x1_mismatch asks X1's DC current into the line at
100 kOhm, with the pixel at 0.75 V, within ±1.5 µA in each of the 30 mismatch samples at tt. The
dcgain bench (`signoff sim signoff/albanc.toml dcgain --corner tt --samples 30`, extracted core,
2026-12-24) gives a mean of 0.06 µA and a sigma of 1.52 µA. The samples range from -2.55 to
+2.68 µA (sample 18), and 13 of the 30 lie outside ±1.5 µA (22 outside ±0.5 µA). The nominal run
reads -0.002 µA. The record of `make corners` (startup bench, slow_cold and slow_hot, extracted core,
2026-12-24) gave a sigma of 1.36 µA, so the spread is no narrower at tt.

**What it does to the line.** In sample 18 the line sits 268 mV above the pixel at 100 kOhm (1.018 V)
and 45 mV above it at 10 kOhm. At 1.018 V, X1's PMOS source is at the edge of saturation (1.02 V at tt, mode_range), so
the line's DC gain at 100 kOhm falls to 0.30 in that sample against 0.70 nominal. At 10 kOhm the gain
over the samples stays between 0.957 and 0.961.

**Cause.** X1's DC current is the copy error between the current sensed at Y1 and the current
delivered at X1: MP1 against MP3, the shunt MN2 against its copy MN3, and the level shift's two
five-unit stacks (MPS, MNK). The level servo's own offset also counts, through R2. Each X path
carries 40 µA, so 1.5 µA is a copy error of about 4%. The shunts are short devices (L = 0.25 µm) in
moderate inversion and are the likely lead, but this run does not separate the shares.

**Fix.** VCII #1's shunts MN2 and MN3 are 2.5 um / 1 um (five times their area), with the level
shift re-set so that MN1 and the shift's sink stay saturated, and its X cascode is 5 um / 2 um on a
Y-level line of its own (design note on X1's output resistance). The dcgain bench on the third cut's
drawn core (`signoff sim signoff/albanc.toml dcgain --corner tt --samples 30`, extracted,
2026-12-24) gives -1.42 to +1.31 uA over the 30 samples, with the VR servo's pair and mirror at four
times their area, since the servo's input offset reaches X1 through R2 at about 0.16 uA a millivolt.
Larger shunts (4 um / 1.6 um) narrowed the spread further on the schematic (sigma 0.54 uA) but put
VCII #1's sensor loop at 40 degrees at fast_cold and MN1 out of saturation at fast_hot
(runs/x1-attempts.md).

**What still fails.** Those 30 samples were one draw of a spread that reaches past 1.5 uA. The
dcgain deck with the kit's mismatch models over seeds 1 to 100 (extracted core, tt) gives a sigma of
0.74 uA and -1.66 to +1.31 uA on that core, and 0.79 uA and -1.70 to +2.04 uA on the core with VCII
#1's 25 um bypass and the lead on R2's tap (design note on the local loops at every code). The
extracted devices are numbered anew whenever the drawing changes, so the 30 samples draw anew: on
the new core the row reads -1.67 uA in sample 29 (CI run of f32aafa, 2026-12-25). The two sigmas
differ by 7%, less than the scatter of a difference of two sigmas from 100 seeds each (about 10%),
and the row is missed. With mismatch on VCII #1's MN2 and MN3 alone the sigma is 0.73 uA, with the
VR servo's pair and mirror alone 0.24 uA, with MP1 and MP3 alone 0.10 uA. Shunts of 3 um / 1.2 um
and 3.2 um / 1.6 um, drawn, put top code at 10 kOhm to 1.35 and 1.60 dB at fast_cold (1.22 dB at 2.5
um / 1 um): their gates sit in X1's current path. The same area at a lower W/L (2 um / 1.25 um and
1.6 um / 1.56 um, for a lower gm/ID) took it to 1.37 and 1.50 dB, and the narrower put VCII #1's
saturation margin at -30 mV at fast_hot. At a sigma of 0.79 uA, 30 samples all stay within 1.5 uA in
about one draw in six (one in four at 0.74 uA); a sigma of 0.45 uA would hold in 97 of 100.
