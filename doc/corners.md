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

That is 80 runs. Every one met the limit of its row (run on the schematic
netlists of the final LDO core, 45 um pass array). The extremes:

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| vout | 1.196 (ff, high, -40 C, 1.6 V, 2m) | 1.207 (ff, high, 125 C, 1.6 V, 0) | 1.164 to 1.236 V |
| iq_ua | 16.97 (ff, high, -40 C, 1.6 V) | 34.58 (ss, low, 125 C, 1.95 V) | at most 60 uA |
| pm_deg | 73.93 (ff, high, 125 C, 1.95 V, 0) | 87.72 (ff, high, 125 C, 1.6 V, 2m) | at least 45 deg |
| decay_ratio | 0 (ff, high, -40 C, 1.6 V, 0) | 0 (ss, low, 125 C, 1.95 V, 2m) | at most 0.3 |
| undershoot_mv | 59.42 (ss, low, -40 C, 1.95 V) | 108.9 (ff, high, 125 C, 1.6 V) | at most 150 mV |
| vout_20us | 1.196 (ff, high, -40 C, 1.6 V) | 1.199 (ss, low, 125 C, 1.95 V) | 1.164 to 1.236 V |

No point stopped working or missed a row, so no corner or condition was added
to signoff/ldo.toml. The full table is printed by the command above.
