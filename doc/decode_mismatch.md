# Decode over mismatch

The 16-symbol decode of the `decode` bench (16 PRBS7 symbols at 50 mV differential pulse
peaks, the phase generator through d_cosim) was run on the nominal part and on 10
mismatch samples at each corner. The runs were made by `make decode-mismatch`, which runs

    signoff sim signoff/mismatch/decode.toml decode --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 4 --out build/decode_mismatch/nominal
    signoff sim signoff/mismatch/decode.toml decode --corner tt,ss_cold,ss_hot,ff_cold --samples 10 -j 4 --out build/decode_mismatch/samples

at commit e562bd0. The core (bpi_core) is simulated from its extracted netlist
(build/layout/bpi_core.gds, capacitance only), and the bias block and comparator from their
schematics. Sample N is drawn with seed N at every corner. This page is written from those
runs by scripts/decode_mismatch.py.

vcin_margin_mv is the smallest Vcin = V(cinp) - V(cinm) over the 16 bits, read 169 ns into
each bit (just before the latch regenerates) and signed positive toward the symbol sent. It
leaves out the comparator's own offset, so a bit can be decided wrong with a small positive
margin. A count under 16 is in bold, with the bits decided wrong.

## tt (tt, 1.8 V, 27 C)

| run | correct of 16 | vcin_margin_mv | wrong bits |
|---|---|---|---|
| nominal | 16 | 15.58 | - |
| sample 1 | 16 | 15.29 | - |
| sample 2 | 16 | 16.17 | - |
| sample 3 | 16 | 14.96 | - |
| sample 4 | 16 | 15.41 | - |
| sample 5 | 16 | 15.65 | - |
| sample 6 | 16 | 15.18 | - |
| sample 7 | 16 | 15.44 | - |
| sample 8 | 16 | 15.54 | - |
| sample 9 | 16 | 15.09 | - |
| sample 10 | 16 | 15.58 | - |

10 of 10 samples at tt decode 16 of 16.

## ss_cold (ss, 1.62 V, -40 C, res and cap high)

| run | correct of 16 | vcin_margin_mv | wrong bits |
|---|---|---|---|
| nominal | 16 | 14.90 | - |
| sample 1 | **15** | 12.98 | 15 |
| sample 2 | **8** | -3.46 | 0, 1, 2, 4, 7, 8, 12, 14 |
| sample 3 | **12** | -3.16 | 7, 8, 12, 14 |
| sample 4 | 16 | 14.73 | - |
| sample 5 | 16 | 14.93 | - |
| sample 6 | 16 | 14.25 | - |
| sample 7 | 16 | 14.74 | - |
| sample 8 | 16 | 14.80 | - |
| sample 9 | 16 | 14.28 | - |
| sample 10 | 16 | 14.84 | - |

7 of 10 samples at ss_cold decode 16 of 16.

## ss_hot (ss, 1.62 V, 125 C, res and cap high)

| run | correct of 16 | vcin_margin_mv | wrong bits |
|---|---|---|---|
| nominal | 16 | 11.82 | - |
| sample 1 | 16 | 11.66 | - |
| sample 2 | 16 | 12.29 | - |
| sample 3 | 16 | 11.57 | - |
| sample 4 | 16 | 11.16 | - |
| sample 5 | 16 | 11.88 | - |
| sample 6 | 16 | 11.54 | - |
| sample 7 | 16 | 11.31 | - |
| sample 8 | 16 | 11.70 | - |
| sample 9 | 16 | 11.29 | - |
| sample 10 | 16 | 11.83 | - |

10 of 10 samples at ss_hot decode 16 of 16.

## ff_cold (ff, 1.98 V, -40 C, res and cap low)

| run | correct of 16 | vcin_margin_mv | wrong bits |
|---|---|---|---|
| nominal | 16 | 19.81 | - |
| sample 1 | 16 | 19.40 | - |
| sample 2 | 16 | 20.58 | - |
| sample 3 | 16 | 18.66 | - |
| sample 4 | 16 | 19.61 | - |
| sample 5 | 16 | 19.90 | - |
| sample 6 | 16 | 19.22 | - |
| sample 7 | 16 | 19.65 | - |
| sample 8 | 16 | 19.79 | - |
| sample 9 | 16 | 19.17 | - |
| sample 10 | 16 | 19.87 | - |

10 of 10 samples at ff_cold decode 16 of 16.
