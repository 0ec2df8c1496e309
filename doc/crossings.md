# Crossings

Each block's shortest bench was run once at the crossings that the ranges allow: slow and
cold at the high supply, fast and hot at the low supply, and passives against transistors
(each extreme corner with its resistors and capacitors flipped, and typical devices with
both). The blocks are simulated from their schematics. Every figure below is from
`make crossings`, which runs `signoff sim signoff/crossings/crossings.toml BENCH --corner ...`
for each bench, and this file is written from those runs by scripts/crossings.py.
A figure held to a limit is marked where it misses.

### bias (`bias`)

| crossing | ib_ota, uA | ib_cmfb, uA | ib_cmp, uA | vcmref - vdd/2, mV |
|---|---|---|---|---|
| ff_hot_low (ff, 1.62 V, 125 C, res and cap low) | 10.11 | 5.067 | 5.063 | -0.02735 |
| ss_cold_high (ss, 1.98 V, -40 C, res and cap high) | 10 | 5.009 | 5.007 | 7.722e-09 |
| tt_rc_high (tt, 1.8 V, 27 C, res and cap high) | 10.01 | 5.014 | 5.011 | -2.761e-06 |
| tt_rc_low (tt, 1.8 V, 27 C, res and cap low) | 10.02 | 5.02 | 5.017 | -2.06e-06 |
| ss_cold_rc_low (ss, 1.62 V, -40 C, res and cap low) | 9.969 | 4.997 | 4.993 | 2.51e-09 |
| ff_cold_rc_high (ff, 1.98 V, -40 C, res and cap high) | 10.01 | 5.015 | 5.014 | 3.733e-09 |

### ota (`gm`)

| crossing | Gm_eff, uS | CM error, mV |
|---|---|---|
| ff_hot_low (ff, 1.62 V, 125 C, res and cap low) | 421.5 | 2.639 |
| ss_cold_high (ss, 1.98 V, -40 C, res and cap high) | 391.7 | -1.052 |
| tt_rc_high (tt, 1.8 V, 27 C, res and cap high) | 357.3 | 0.8555 |
| tt_rc_low (tt, 1.8 V, 27 C, res and cap low) | 488.7 | 0.925 |
| ss_cold_rc_low (ss, 1.62 V, -40 C, res and cap low) | 537.1 | -1.6 |
| ff_cold_rc_high (ff, 1.98 V, -40 C, res and cap high) | 392.2 | 3.304 |

### bpnet (`switches`)

| crossing | unit TG at vdd/2, kohm | window 0, ns | window 1, ns |
|---|---|---|---|
| ff_hot_low (ff, 1.62 V, 125 C, res and cap low) | 0.658 | 30.07 | 30.07 |
| ss_cold_high (ss, 1.98 V, -40 C, res and cap high) | 0.5418 | 30.05 | 30.05 |
| tt_rc_high (tt, 1.8 V, 27 C, res and cap high) | 0.5994 | 30.05 | 30.05 |
| tt_rc_low (tt, 1.8 V, 27 C, res and cap low) | 0.5994 | 30.05 | 30.05 |
| ss_cold_rc_low (ss, 1.62 V, -40 C, res and cap low) | 3.156 | 30.06 | 30.06 |
| ff_cold_rc_high (ff, 1.98 V, -40 C, res and cap high) | 0.292 | 30.04 | 30.04 |

### comparator (`comparator`)

| crossing | +-1 mV resolved | preamp gain | delay, ns |
|---|---|---|---|
| ff_hot_low (ff, 1.62 V, 125 C, res and cap low) | 1 | 8.463 | 1.326 |
| ss_cold_high (ss, 1.98 V, -40 C, res and cap high) | 1 | 13.21 | 1.001 |
| tt_rc_high (tt, 1.8 V, 27 C, res and cap high) | 1 | 11.93 | 1.144 |
| tt_rc_low (tt, 1.8 V, 27 C, res and cap low) | 1 | 9.254 | 1.146 |
| ss_cold_rc_low (ss, 1.62 V, -40 C, res and cap low) | 1 | 8.864 | 1.634 |
| ff_cold_rc_high (ff, 1.98 V, -40 C, res and cap high) | 1 | 13.8 | 0.7721 |

### whole circuit (`decode`)

| crossing | symbols right of 16 | power, mW |
|---|---|---|
| ff_hot_low (ff, 1.62 V, 125 C, res and cap low) | 16 | 0.8328 |
| ss_cold_high (ss, 1.98 V, -40 C, res and cap high) | 16 | 1.013 |

No figure held to a limit misses it at these crossings, and no block stops working there, so no crossing was added as a row.
