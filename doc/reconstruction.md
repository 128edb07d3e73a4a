# Probe and reconstruction

The probe reads an internal node through the gate of a sense device and nothing else. It follows Figure 1 and the
1-to-4 multiplexer of "Noninvasive Voltage Measurement Through an On-chip Test Structure" (Basic Concept and
Practical Implementation). With P low, M3 holds the test pin TP at VIN and M2 is off, so no current flows through
any sense device. With P high, M3 is off, M2 is on, and the tester's capacitor Cex (100 pF in the benches)
discharges through M2, two transmission gates and the selected sense device M1. The Python in
`sickle_probe/reconstruct.py` turns the sampled decay back into the node voltage by Algorithm 2 of the paper.

This note covers the probe cell at schematic level, with the four NMOS channels. The pass gate below 0.5 V and
the probe on the running LDO come later, and are listed in signoff/pending.

## The probe cell

The schematic is xschem/probe.sch, drawn from three sub-blocks with symbols of their own: the sense cell
(xschem/sense_cell_probe.sch, M1, M2 and M3 of Figure 1 with M2's and M1's drains on separate pins), the
transmission gate (xschem/transmission_gate_mux.sch) and the inverter (xschem/inverter_decode.sch).

| Port | Function |
|---|---|
| VIN, VSS | supply and ground |
| A, B | select, decoded without logic gates |
| P | probe pulse; low is normal operation |
| TP | test pin, precharged to VIN by M3 |
| IN0 to IN3 | the four observed nodes, each on the gate of its own M1 |
| MON_N | two diode-connected copies of M1 |
| MON_P | diode-connected copies of M2 and of the switch PMOS (one type and size), source on the pin, gate and drain on VSS, n-well on VIN |
| MON_VT | three copies of the switch NMOS, diode-connected |
| MON_VS | the source of the third MON_VT copy (the source-bias leg) |

| A | B | Input | Node in the LDO |
|---|---|---|---|
| 0 | 0 | IN0 | VOUT |
| 0 | 1 | IN1 | feedback tap |
| 1 | 0 | IN2 | EA output |
| 1 | 1 | IN3 | pass gate |

| Device | Type | W / L (um) |
|---|---|---|
| M1, one on each input, and its monitor copies | nfet_01v8_lvt | 1 / 4 |
| M2, and the PMOS half of each transmission gate | pfet_01v8 | 10 / 0.35 |
| NMOS half of each transmission gate | nfet_01v8 | 5 / 0.15 |
| M3 | pfet_01v8 | 2 / 0.25 |
| Inverters for the inverse of P, A and B | pfet_01v8, nfet_01v8 | 2 / 0.25, 1 / 0.15 |

M2 and the switch PMOS are the regular-threshold pfet_01v8, not the pfet_01v8_lvt of the first plan. An lvt
10/0.35 switch that is off (VSG = 0) carries 4.8 uA at ff and 8.5 uA at fs, 125 C, 1.95 V, against 4 to 8 pA
for the pfet_01v8. In the first runs that leakage through the unselected first-level switch into the other
channels' sense devices made the 0.5 V level read 0.96 V (ff) and 1.16 V (fs) at 125 C. The same lvt M2 would
have leaked microamperes from TP with P low. The inverters' PMOS and M3 are drawn at L = 0.25 um, because a
pfet_01v8 2/0.15 that is off leaks 354 nA at ff, 125 C, 1.95 V, against 0.03 nA at L = 0.25 um. With P low the
probe then draws 0.09 to 0.64 nA from VIN at ff and fs, 125 C, 1.95 V, with the selects low or high.
These figures come from `python3 studies/probe/devices.py`.

The regular-threshold switches still leave M1 saturated. At the 1.6 V level, ss and sf, -40 C, VIN = 1.6 V,
M1's drain is still 1.37 V at the end of a 30 mV decay, 0.2 V above M1's overdrive. The bench prints ngspice's
own M1 drain at the end of every decay, and its least over a run as m1_drain_least_v: 1.367 V at sf, -40 C,
1.6 V, the lowest of the signoff run below.

### Monitors

The monitors are idle in normal operation and swept by the tester. Each pin reaches devices of one type and size
only, because a sweep of mixed copies returns only their sum.

- MON_N is swept from 0 to VIN. Half its current is M1's saturation current with its drain at its gate.
- MON_P is swept from 0 to VIN. Half its current is the current of M2 or a switch PMOS whose gate is at VSS and
  whose source is at the pin voltage, with its n-well at VIN as in use.
- MON_VT is swept from 0 to VIN with MON_VS at 0. A third of its current is the switch NMOS at zero source bias.
- MON_VS is swept from 0 to VIN with MON_VT held at VIN. Its current is the switch NMOS with its gate at VIN and
  its source at the pin voltage, which is exactly how the NMOS half of a selected switch sits in the path.

Figure 5 of "A Demonstration IC for the P1149.4 Mixed Signal Test Standard" (Virtual Process Monitors) is missing
from the text that we hold, so the threshold cell is our own: three copies of the switch NMOS, diode-connected on
MON_VT, the third with its source brought out on MON_VS. Forced with a small current, MON_VT gives a voltage near
the threshold of the switch NMOS, and the MON_VS sweep adds the body effect.

## Reconstruction as built

1. The decay current is Ic = Cex dVc/dt. Cex is the tester's capacitor plus the test pin's own capacitance,
   which the bench measures with an AC source on a second copy of the probe (P high, TP 15 mV below VIN) and
   prints as tp_own_pf. On the schematic it is 0.136 to 0.143 pF. The slope at each sample is a straight-line
   fit over the samples within 1 mV of it.
2. From the test pin inwards, M2 and then each transmission gate is solved for the voltage on its far side by
   Newton-Raphson, held in a bracket. M2 is a PMOS with its gate at VSS and its n-well at VIN, so the unknown is
   its drain. A transmission gate is its NMOS and PMOS in parallel.
3. M1 is inverted for its gate voltage, by region in the square-law model.
4. Samples before the test pin has fallen 2 mV are skipped while the path settles. Of the rest, only those where
   M1's drain is above its overdrive by the saturation margin (100 mV, printed) are used. A decay with no such
   sample is an error. The node voltage is the median over the samples used.

Both models are fitted only from the monitor sweeps of the same run, never from a probed node.

- **Table.** Each device kind's current is interpolated, in log current, from its sweep. A series device
  carries I = F(Vs) - F(Vd), where F is the monitor's current with its source at that voltage: for the PMOS
  F comes from MON_P, for the switch NMOS from MON_VS. This is the forward-and-reverse form of a
  bulk-referenced model. M1's gate is the MON_N voltage at which one copy carries the decay current, corrected
  for the drain-voltage difference with the square law's lambda.
- **Square law**, with body effect and channel-length modulation, as equations (2), (3) and (5) of the paper.
  K, Vt0 and lambda are fitted to the part of each diode sweep above 5 % of its greatest current, gamma to the
  PMOS sweep (whose body bias changes along it) and to the MON_VS sweep for the switch NMOS, with 2 phi_F = 0.8 V.

The command reads the tester's files and writes the node voltage with the samples used:

```
sickle-probe reconstruct decay.csv --mon-n mon_n.csv --mon-p mon_p.csv --mon-vt mon_vt.csv --mon-vs mon_vs.csv \
    --vin 1.6 --pin-pf 0.14 [--model table|square] [--margin-mv 100] [--out samples.csv] [--plot decay.png]
```

Each CSV has a header that names the unit of every column, such as `time [s],tp [V]` and `v [V],i [A]`. A file
that is missing, short (fewer than 8 decay samples or 10 sweep points), garbled, unit-less or not rising in its
first column is refused with a message, and nothing is written.

## The probe_sweep bench

xschem/benches/probe_sweep.sch holds the probe cell with Cex on TP. The four inputs are forced to 0.5, 0.867,
1.233 and 1.6 V, rotated over four passes, so each input covers 0.5 to 1.6 V and a wrong selection errs by at
least 367 mV. The sixteen decays of one point run in one transient. Before each decay the selects and levels
change with P low, and TP is precharged for 2 us. Then P rises and the decay is held until TP has fallen 30 mV,
when ngspice stops, P falls and the next decay begins. The maximum time step is 5 ns. After the transient the
four monitor pins are swept in the same run, so the Monte Carlo samples see the same mismatch in the decays and
the sweeps.

The post script (benches/probe_sweep.py) writes the tester's view of the run (one CSV per decay and per monitor
pin), reconstructs each decay with both models and compares it with ngspice's node voltage at the middle of the
samples used. It prints each decay's time and ngspice's M1 drain voltage at its end beside its error, error_mv (the table model, the figure of row 5) and
error_square_mv. A decay that falls less than 27 mV before the record ends fails the run.

## First error figures

From `signoff sim signoff/ldo.toml probe_sweep --schematic`, tabulated by `python3 studies/probe/summary.py
build/signoff/ldo.sim.probe_sweep/spec/probe_sweep`. Each row is the worst over -40, 27 and 125 C and both ends
of VIN; the Monte Carlo row is the 20 fixed-seed samples at tt.

| Points | Level (V) | Longest decay (us) | Worst error, table (mV) | Worst error, square law (mV) |
|---|---|---|---|---|
| ff | 0.500 | 20.06 | +10.1 | -21.2 |
| ff | 0.867 | 0.56 | +8.3 | +7.6 |
| ff | 1.233 | 0.21 | +6.1 | +14.0 |
| ff | 1.600 | 0.11 | +3.1 | -11.8 |
| fs | 0.500 | 72.99 | +12.3 | +38.0 |
| fs | 0.867 | 0.74 | +7.9 | +6.9 |
| fs | 1.233 | 0.25 | +5.9 | +13.0 |
| fs | 1.600 | 0.13 | +3.0 | -10.7 |
| sf | 0.500 | 17.54 | +10.0 | -20.2 |
| sf | 0.867 | 0.58 | +8.3 | +7.7 |
| sf | 1.233 | 0.21 | +6.1 | +13.8 |
| sf | 1.600 | 0.12 | +3.1 | -11.9 |
| ss | 0.500 | 61.39 | +11.6 | +34.4 |
| ss | 0.867 | 0.75 | +8.0 | +7.0 |
| ss | 1.233 | 0.26 | +5.9 | +12.8 |
| ss | 1.600 | 0.14 | +3.0 | -10.6 |
| tt | 0.500 | 34.33 | +10.6 | +24.6 |
| tt | 0.867 | 0.65 | +8.1 | +7.4 |
| tt | 1.233 | 0.23 | +6.0 | +13.4 |
| tt | 1.600 | 0.12 | +3.0 | -11.1 |
| tt, Monte Carlo | 0.500 | 16.12 | +15.8 | +6.2 |
| tt, Monte Carlo | 0.867 | 0.60 | +14.4 | +10.9 |
| tt, Monte Carlo | 1.233 | 0.18 | +13.0 | +19.0 |
| tt, Monte Carlo | 1.600 | 0.09 | +10.9 | +10.0 |

Row 5 allows 30 mV. probe_sweep's worst is 12.3 mV (fs, -40 C, 1.95 V) and probe_sweep_mismatch's 15.8 mV
(sample 12). Both stay in signoff/pending until the probe has a layout.

### Error terms

- **Drain voltage of M1.** The monitor's drain sits at its gate, M1's near 1.5 V. The table model reads high by
  +8 to +12 mV at the 0.5 V level and +3 mV at 1.6 V, at every corner. The diode sweeps cannot separate lambda
  from the shape of the curve, so the fitted lambda comes out at zero and this term is not corrected. It is the
  largest systematic term, inside the plan's 8 mV for the current model only at the upper levels.
- **Mismatch.** Over the 20 samples, the table error at the 0.5 V level has a standard deviation of 3.28 mV. By
  hand, the kit's 5.46 mV um for nfet_01v8_lvt gives 2.73 mV for one 4 um2 device, and M1 against the mean of
  its two monitor copies gives 2.73 x sqrt(1.5) = 3.34 mV. At the higher levels the spread grows to 3.5, 3.9
  and 4.5 mV, as current-factor mismatch and the switches' drops add to it.
- **Square law against table.** The square law is fitted to the strong-inversion part of each sweep, so it
  errs most at the 0.5 V level, where M1 is in weak or moderate inversion: +34 to +38 mV cold at ss and fs,
  -20 to -21 mV at sf and ff. Between 0.867 and 1.6 V it errs by 7 to 14 mV, against 3 to 8 mV for the table.
  The row is judged on the table model.
- **Test-pin capacitance.** 0.14 pF is 0.14 % of Cex, so leaving it out would move a reading by well under a
  millivolt.

### Decode swaps

Both swap forms are patches in tests/faults/ that `studies/probe/decode_swaps.sh` applies to a copy of the
project before netlisting and running probe_sweep at tt (-40, 27 and 125 C, both ends of VIN):

| Patch | Change | error_mv at tt |
|---|---|---|
| select_decode_swapped_ab | A and B trade places | 1,098 to 1,103 |
| select_decode_swapped_a_inverse | the first level driven by the inverse of A | 736 to 739 |

Both err far beyond the 200 mV that the decode check needs. Their [[fault]] entries come with the probe's layout.

## Run time

One probe_sweep run takes 8 to 22 s of ngspice with one thread and 0.7 to 3.8 s of post-processing, the longest
at fs and ss, -40 C, where the 0.5 V decays last 61 to 73 us at a 5 ns step (timed on this machine, pinned to one
core, on the run folders of the signoff run above). The two rows make 50 runs.
