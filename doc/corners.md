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

That is 112 runs, on the schematic netlist of ldo (the core with the probe
idle, as the sign-off runs it), with Cc on SENSE, the 58.8 kOhm gate pull-up
and the 36 um driver tail, and the 100 fC kick into the gate. Every run met
the limit of its row (the run above, 118 s on three workers). The extremes:

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| vout | 1.195 (ff, high, -40 C, 1.6 V, 2m) | 1.209 (ff, high, 125 C, 1.6 V, 0) | 1.164 to 1.236 V |
| iq_ua | 33.75 (ff, high, -40 C, 1.6 V) | 57.35 (ss, low, 125 C, 1.95 V) | at most 60 uA |
| pm_deg | 65.1 (ss, low, 125 C, 1.95 V, 2m) | 92.19 (ff, high, 125 C, 1.6 V, 2m) | at least 45 deg |
| decay_ratio | 0.0676 (ss, low, -40 C, 1.6 V, 2m) | 0.1775 (ss, low, 125 C, 1.95 V, 0) | at most 0.3 |
| undershoot_mv | 40.26 (ss, low, -40 C, 1.95 V) | 108.7 (ff, high, 125 C, 1.6 V) | at most 150 mV |
| vout_20us | 1.195 (ff, high, -40 C, 1.6 V) | 1.198 (ss, low, 125 C, 1.95 V) | 1.164 to 1.236 V |
| ivin_ua (shutdown, EN at 0 and 0.3 VIN) | 0.0001 (ff, high, -40 C, 1.6 V, EN at 0) | 0.148 (ff, high, 125 C, 1.95 V, EN at 0.3 VIN) | at most 2 uA |
| vout_pp_mv (en_level, EN at 0.7 VIN) | 0 (every run) | 0 (every run) | at most 5 mV |

The quiescent current at ss with low passives, 125 C, 1.95 V is 57.35 uA,
2.5 uA above the worst locked point (54.8 uA at ff, 125 C, 1.95 V) and
2.65 uA under the limit: the low xhigh_po resistance raises both the bias
current and XRG's VSG/R. No corner or condition was added to
signoff/ldo.toml, since every crossing meets its row. The full table is
printed by the command above. The extracted core has not been run at these
crossings.

On the core with the 125 kOhm resistor and the 32 um tail, with the kick
drawn out of the gate, four small-step runs at no load missed (0.307 to
0.494, ff, high and ss, low, -40 C), and the quiescent current peaked at
49.00 uA at the same ss, low, 125 C, 1.95 V.
