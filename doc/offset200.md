# Offset over 200 mismatch samples

The offset rows hold the decision offset to 15 mV as |mean| + 3 sigma of 30 fixed-seed
mismatch samples at tt. We ran the same benches over 200 samples to see whether 30 samples
estimate the spread. Both benches read, in each sample, the flip of the decision minus the
same sample's zero-input V0d - V1d, in mV of one half-frame's integrated differential voltage.

| bench | netlist | samples | mean, mV | sigma, mV | \|mean\| + 3 sigma, mV | worst sample |
|---|---|---|---|---|---|---|
| offset | extracted core | 200 | -0.23 | 3.10 | 9.53 | 9.51 mV (sample 81) |
| offset | extracted core | 30 | -0.42 | 3.28 | 10.26 | |
| offset_sch | schematic core | 200 | -0.25 | 3.14 | 9.66 | 8.28 mV (sample 111) |
| offset_sch | schematic core | 30 | -1.00 | 3.34 | 11.02 | |

- The 200-sample rows are from `make offset-200`, which runs `signoff sim signoff/sawgrass.toml
  offset offset_sch --corner tt --samples 200 -j 8 --out build/offset200` and summarises each
  bench with scripts/offset_stats.py (sigma with n - 1). Every sample gave a value.
- The 30-sample rows are the rows offset and offset_schematic of `signoff run
  signoff/sawgrass.toml`, whose mean and 3 sigma come from the two bounds it prints
  (mean +- 3 sigma).

With 30 samples the bound came out 0.7 mV (extracted) and 1.4 mV (schematic) above the
200-sample figure, mostly through the mean, so the 30-sample row reads a little high. No
sample of the 400 exceeds 9.6 mV. The extracted core and the schematic agree within 0.2 mV in
both mean and sigma, so the drawn core adds no measurable offset of its own.
