# Corner crossings

The locked corners pair slow transistors with high passives (ss) and fast
transistors with low passives (ff), and every row runs at -40, 27 and 125 C
and at VIN = 1.6 and 1.95 V at each of them. Slow and cold at 1.6 V, and fast
and hot at 1.6 and 1.95 V, are therefore already inside the sign-off. The
crossings that the ranges allow beyond them are passives against transistors:
res and cap high with ff, and low with ss. Each LDO bench runs once at those
at -40 and 125 C and at both supplies, at no load and at 2 mA where the bench
has a load, on the schematic netlists:

```
WORKERS=3 python3 studies/corners/run.py
```

That is 112 runs. Every one met the limit of its row (run on the schematic
netlists of the LDO core with the mended enable input, the 55 um pass array
at L = 0.18 um and the library's cells instanced). The extremes:

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| vout | 1.195 (ff, high, -40 C, 1.6 V, 2m) | 1.208 (ff, high, 125 C, 1.6 V, 0) | 1.164 to 1.236 V |
| iq_ua | 16.63 (ff, high, -40 C, 1.6 V) | 34.89 (ss, low, 125 C, 1.95 V) | at most 60 uA |
| pm_deg | 78.27 (ff, high, -40 C, 1.6 V, 0) | 87.39 (ff, high, 125 C, 1.6 V, 2m) | at least 45 deg |
| decay_ratio | 0 (every run) | 0 (every run) | at most 0.3 |
| undershoot_mv | 56.06 (ss, low, -40 C, 1.95 V) | 107.9 (ff, high, 125 C, 1.6 V) | at most 150 mV |
| vout_20us | 1.195 (ff, high, -40 C, 1.6 V) | 1.198 (ss, low, 125 C, 1.95 V) | 1.164 to 1.236 V |
| ivin_ua (shutdown, EN at 0 and 0.3 VIN) | 0.00022 (ff, high, -40 C, 1.6 V, EN at 0) | 0.147 (ff, high, 125 C, 1.95 V, EN at 0.3 VIN) | at most 2 uA |
| vout_pp_mv (en_level, EN at 0.7 VIN) | 0 (every run) | 0 (every run) | at most 5 mV |

No point stopped working or missed a row, so no corner or condition was added
to signoff/ldo.toml. The full table is printed by the command above. The
extracted core has not been run at these crossings.
