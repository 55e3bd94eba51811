# fast_hot: the canceller lost two thirds of its cancellation

**What failed.** The first whole sign-off run gave a bandwidth ratio of 1.48 at fast_hot (limit 2.5);
the codes bench there gave 0.97 pF at code 4 against 2.53 pF at tt.

**Cause.** Headroom of two flipped voltage followers at low thresholds and high temperature. In the Z
buffer, node A = VGS(MN6) fell to 0.37 V while Z = X - VGS(MN5) rose to 0.30 V: MN5 had 0.08 V across
it, in triode, and alpha fell to 0.47 (VCII bench). In the Y sensor, B - Y was 0.15 V and Ry rose to
370 Ohm.

**Fix.** MN6 from W/L = 40 to W/L = 5 (w=2.5u l=0.5u, four fingers) raises node A; MN2 and MN3 from
W/L = 2 to 1.5 a finger raise B. The VR buffer's replicas follow the same finger sizes. Codes bench at
fast_hot: 2.0 pF at code 4; VCII bench: alpha 0.81, Ry 250 Ohm at fast_hot.
