# Probe and reconstruction

The probe reads an internal node through the gate of a sense device and nothing else. It follows Figure 1 and the
1-to-4 multiplexer of "Noninvasive Voltage Measurement Through an On-chip Test Structure" (Basic Concept and
Practical Implementation). With P low, M3 holds the test pin TP at VIN and M2 is off, so no current flows through
any sense device. With P high, M3 is off, M2 is on, and the tester's capacitor Cex (100 pF in the benches)
discharges through M2, two transmission gates and the selected sense device M1. The Python in
`sickle_probe/reconstruct.py` turns the sampled decay back into the node voltage by Algorithm 2 of the paper.

This note covers the probe at schematic level: the probe cell with its four NMOS channels, the pass-gate
channel's low-range branch that reads the gate below 0.5 V, and the probe on the running LDO. The layout comes
later, and is listed in signoff/pending.

## The probe cell

The schematic is xschem/probe.sch, drawn from four sub-blocks with symbols of their own: the sense cell
(xschem/sense_cell_probe.sch, M1, M2 and M3 of Figure 1 with M2's and M1's drains on separate pins), the
transmission gate (xschem/transmission_gate_mux.sch), the inverter (xschem/inverter_decode.sch) and the
pass-gate channel's low-range branch (xschem/low_range_branch.sch).

| Port | Function |
|---|---|
| VIN, VSS | supply and ground |
| A, B | select, decoded without logic gates |
| C | branch select of the pass-gate channel: low reads IN3 through M1, high through M1p |
| P | probe pulse; low is normal operation |
| TP | test pin, precharged to VIN by M3 |
| IN0 to IN3 | the four observed nodes, each on the gate of its own M1 |
| MON_N | two diode-connected copies of M1 |
| MON_P | diode-connected copies of M2 and of the switch PMOS (one type and size), source on the pin, gate and drain on VSS, n-well on VIN |
| MON_VT | three copies of the switch NMOS, diode-connected |
| MON_VS | the source of the third MON_VT copy (the source-bias leg) |
| MON_PL | two copies of M1p, source and n-well on the pin, gate and drain on VSS |

| A | B | Input | Node in the LDO |
|---|---|---|---|
| 0 | 0 | IN0 | VOUT |
| 0 | 1 | IN1 | feedback tap |
| 1 | 0 | IN2 | EA output |
| 1 | 1 | IN3 | pass gate, through M1 with C low and through M1p with C high |

| Device | Type | W / L (um) |
|---|---|---|
| M1, one on each input, and its monitor copies | nfet_01v8_lvt | 1 / 4 |
| M2, and the PMOS half of each transmission gate | pfet_01v8 | 10 / 0.35 |
| NMOS half of each transmission gate | nfet_01v8 | 5 / 0.15 |
| M1p, the pass gate's low-range sense device, and its monitor copies | pfet_01v8 | 1 / 4 |
| M3 | pfet_01v8 | 2 / 0.25 |
| Inverters for the inverse of P, A, B and C | pfet_01v8, nfet_01v8 | 2 / 0.25, 1 / 0.15 |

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
4. Samples before the test pin has fallen 2 mV, or within the blanking time after P rises, are skipped while the
   path and the node settle. The blanking time is 0 on the probe cell and 1 us on the running LDO (see below).
   Of the rest, only those where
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
    --vin 1.6 --pin-pf 0.14 [--model table|square] [--margin-mv 100] [--blank-us 0] [--out samples.csv] \
    [--plot decay.png]
```

For the pass gate, the decay with C low is given as the positional file and the one with C high as
`--m1p-decay`, with `--mon-pl`; the command then prints which branch it read.

The decay file must hold TP sampled at most 5 ns apart and not filtered, from P's rise until TP has fallen 30 mV
(counted after the blanking time on the running LDO) or until 25 us have passed. A record that runs past the
30 mV fall reads the node low, and the command gives no warning. Once M1 has left saturation, the saturation
test judges each late sample against the gate voltage that the same sample gives, so the low readings pass it
too and pull the median down.

Each CSV has a header that names the unit of every column, such as `time [s],tp [V]` and `v [V],i [A]`. A file
that is missing, short (fewer than 8 decay samples or 10 sweep points), garbled, unit-less or not rising in its
first column is refused with a message, and nothing is written.

## The probe_sweep bench

xschem/benches/probe_sweep.sch holds the probe cell with Cex on TP. The four inputs are forced to 0.5, 0.867,
1.233 and 1.6 V, rotated over four passes, so each input covers 0.5 to 1.6 V and a wrong selection errs by at
least 367 mV. The decays of one point run in one transient. Before each decay the selects and levels change
with P low, and TP is precharged for 2 us. Then P rises and the decay is held until TP has fallen 30 mV or
until 25 us have passed (5,000 samples at the 5 ns maximum step), when ngspice stops, P falls and the next
decay begins. The pass gate is read with C low first; when that decay took over 20 us, it is read again with C
high. After the decays the five monitor pins are ramped from 0 to VIN over 2 ms in a second transient of the
same run, so the Monte Carlo samples see the same mismatch in the decays and the sweeps. A 100 fF pin draws
0.08 nA on that ramp. A DC sweep of the same pins needed gmin stepping at nearly every point and took half the
bench's time. Over the bench's 100 runs the ramp moved error_mv by at most 0.16 mV and error_square_mv by at
most 0.30 mV against the DC sweep (two `signoff sim signoff/ldo.toml probe_sweep --schematic` runs, one with
each form of the sweep).

With the parameter low_range = 1 the same bench forces the pass-gate input to 0.15, 0.2, 0.25, 0.3, 0.35, 0.4,
0.45 and 0.5 V, with the other inputs at 0.8, 1.0 and 1.2 V, and reads only the pass gate. Its maximum step is
20 ns, which still gives at least 60 samples on the fastest of these decays.

The post script (benches/probe_sweep.py) writes the tester's view of the run (one CSV per decay and per monitor
pin), reconstructs each reading with both models and compares it with ngspice's node voltage at the middle of the
samples used and just before P rises (see the probe_ldo bench below). It prints each decay's time and ngspice's M1
drain voltage at its end beside its error, error_mv (the table model, the figure of row 5) and error_square_mv. A
decay of the other three inputs that falls less than 5 mV fails the run; on the pass gate such a decay is read as
carrying no reading.

## First error figures

From `signoff sim signoff/ldo.toml probe_sweep --schematic` with the 25 us count and the ramped monitors,
tabulated by `python3 studies/probe/summary.py build/signoff/ldo.sim.probe_sweep/spec/probe_sweep --skip
low_range`. Each row is the worst over -40, 27 and 125 C and both ends of VIN; the Monte Carlo row is the 20
fixed-seed samples at tt. A decay time of 50.00 us is a pass-gate reading whose M1 decay ran to its count and
was followed by the M1p decay.

| Points | Level (V) | Longest decay (us) | Worst error, table (mV) | Worst error, square law (mV) |
|---|---|---|---|---|
| ff | 0.500 | 20.06 | +10.1 | -21.0 |
| ff | 0.867 | 0.56 | +8.4 | +8.0 |
| ff | 1.233 | 0.21 | +6.1 | +14.0 |
| ff | 1.600 | 0.11 | -3.4 | -13.0 |
| fs | 0.500 | 50.00 | +12.0 | +38.2 |
| fs | 0.867 | 0.74 | +7.9 | +7.7 |
| fs | 1.233 | 0.25 | +6.0 | +13.0 |
| fs | 1.600 | 0.13 | +3.0 | -11.5 |
| sf | 0.500 | 17.53 | +10.0 | -20.4 |
| sf | 0.867 | 0.57 | +8.3 | +7.8 |
| sf | 1.233 | 0.22 | +6.1 | +13.8 |
| sf | 1.600 | 0.12 | -5.3 | -14.2 |
| ss | 0.500 | 50.00 | +11.6 | +34.6 |
| ss | 0.867 | 0.75 | +8.3 | +7.3 |
| ss | 1.233 | 0.26 | +5.9 | +12.7 |
| ss | 1.600 | 0.14 | -3.1 | -11.8 |
| tt | 0.500 | 50.00 | +10.6 | +24.7 |
| tt | 0.867 | 0.65 | +8.3 | +7.7 |
| tt | 1.233 | 0.23 | +6.0 | +13.4 |
| tt | 1.600 | 0.12 | -3.2 | -12.3 |
| tt Monte Carlo | 0.500 | 16.04 | +15.7 | +6.2 |
| tt Monte Carlo | 0.867 | 0.60 | +14.4 | +10.9 |
| tt Monte Carlo | 1.233 | 0.18 | +13.0 | +19.0 |
| tt Monte Carlo | 1.600 | 0.09 | +11.0 | +10.1 |

Row 5 allows 30 mV. probe_sweep's worst is 12.0 mV (fs, -40 C, 1.95 V) and probe_sweep_mismatch's 15.7 mV
(sample 12). At the 1.6 V level the pass-gate input, whose M1 reads through a third switch, errs by down to
-5.4 mV (sf, -40 C, 1.6 V): its M1 drain ends at 1.12 V and only 13 of its 24 samples are saturated by the
margin. Both rows stay in signoff/pending until the probe has a layout.

### Error terms

- **Drain voltage of M1.** The monitor's drain sits at its gate, M1's near 1.5 V. The table model reads high by
  +8 to +12 mV at the 0.5 V level and +3 mV at 1.6 V, at every corner. The diode sweeps cannot separate lambda
  from the shape of the curve, so the fitted lambda comes out at zero and this term is not corrected. It is the
  largest systematic term, inside the plan's 8 mV for the current model only at the upper levels.
- **Mismatch.** Over the 20 samples, the table error at the 0.5 V level has a standard deviation of 3.28 mV. By
  hand, the kit's 5.46 mV um for nfet_01v8_lvt gives 2.73 mV for one 4 um2 device, and M1 against the mean of
  its two monitor copies gives 2.73 x sqrt(1.5) = 3.34 mV. At the higher levels the spread grows to 3.5, 3.9
  and 4.4 mV, as current-factor mismatch and the switches' drops add to it.
- **Square law against table.** The square law is fitted to the strong-inversion part of each sweep, so it
  errs most at the 0.5 V level, where M1 is in weak or moderate inversion: +34 to +38 mV cold at ss and fs,
  -20 to -21 mV at sf and ff. Between 0.867 and 1.6 V it errs by 7 to 14 mV, against 3 to 8 mV for the table.
  The row is judged on the table model.
- **Test-pin capacitance.** 0.14 pF is 0.14 % of Cex, so leaving it out would move a reading by well under a
  millivolt.

## The pass gate below 0.5 V

At 2 mA the pass gate sits at 0.15 to 0.33 V, where M1 carries picoamperes. A PMOS sense device M1p reads it
there. Summed with M1 on one decay path, its current falls and then rises with the node voltage, so one level of
current has two gate voltages. Three forms that keep a reading single-valued were simulated on the probe cell
(`python3 studies/low_range/run.py`, a 20 mV decay, the table and square-law models fitted from the monitors
as above, M1p a pfet_01v8 1/4 um with its source and n-well on M1's drain):

1. The M1p branch enabled a fixed delay (10 us, an ideal source in the study) after P rises, with M1 always on.
   M1's current is read before the delay and taken off the current after it.
2. M1p always on beside M1, the node fitted over the whole decay from the way the current changes as the path
   falls: M1p's current moves with its source, M1's does not.
3. A third select input C. C low reads M1 alone, C high M1p alone, each through a switch in its drain leg.

| Form | Point | Gate (V) | Table (mV) | Square law (mV) | Decay (us) | Answer |
|---|---|---|---|---|---|---|
| 1 | sf, -40 C, 1.6 V | 0.15 | +6.8 | +6.3 | 11.71 | M1 10.3 nA before the delay, M1p fitted after |
| 1 | sf, -40 C, 1.6 V | 0.18 | +7.3 | +7.1 | 12.04 | M1 11.1 nA before the delay, M1p fitted after |
| 1 | ss, -40 C, 1.6 V | 0.15 | +6.1 | +5.5 | 11.47 | M1 10.1 nA before the delay, M1p fitted after |
| 1 | ss, -40 C, 1.6 V | 0.18 | +6.4 | +6.1 | 11.73 | M1 10.3 nA before the delay, M1p fitted after |
| 1 | ff, 125 C, 1.95 V | 1.76 | +0.2 | -3.0 | 0.05 | M1 alone before the delay |
| 1 | fs, 125 C, 1.95 V | 1.76 | +0.2 | -2.7 | 0.06 | M1 alone before the delay |
| 1 | ss, -40 C, 1.6 V | 0.45 | +15.1 | +3.4 | 29.81 | M1 26.1 nA before the delay, M1p fitted after |
| 1 | ss, -40 C, 1.6 V | 0.6 | +6.5 | +4.0 | 4.91 | M1 alone before the delay |
| 1 | tt, 27 C, 1.8 V | 0.45 | +3.1 | +3.7 | 10.87 | M1 93.5 nA before the delay, M1p fitted after |
| 1 | tt, 27 C, 1.8 V | 0.6 | +7.5 | -7.0 | 2.29 | M1 alone before the delay |
| 1 | ff, 125 C, 1.95 V | 0.45 | +10.6 | -19.9 | 6.17 | M1 alone before the delay |
| 1 | ff, 125 C, 1.95 V | 0.6 | +8.9 | -13.1 | 1.35 | M1 alone before the delay |
| 2 | sf, -40 C, 1.6 V | 0.15 | +5.1 | +4.6 | 1.73 | fit over the whole decay; runner-up 0.629 V at 3.03 % rms against 0.09 % |
| 2 | sf, -40 C, 1.6 V | 0.18 | +5.3 | +5.1 | 2.06 | fit over the whole decay; runner-up 0.613 V at 3.31 % rms against 0.12 % |
| 2 | ss, -40 C, 1.6 V | 0.15 | +4.6 | +4.0 | 1.49 | fit over the whole decay; runner-up 0.700 V at 2.75 % rms against 0.06 % |
| 2 | ss, -40 C, 1.6 V | 0.18 | +4.8 | +4.4 | 1.75 | fit over the whole decay; runner-up 0.685 V at 2.98 % rms against 0.07 % |
| 2 | ff, 125 C, 1.95 V | 1.76 | none | none | 0.05 | the decay fits neither branch (best 1.7790 V leaves 8.7 % rms in the current) |
| 2 | fs, 125 C, 1.95 V | 1.76 | none | none | 0.06 | the decay fits neither branch (best 1.7745 V leaves 7.5 % rms in the current) |
| 2 | ss, -40 C, 1.6 V | 0.45 | +0.8 | none | 21.09 | fit over the whole decay; runner-up 0.523 V at 5.03 % rms against 0.42 % |
| 2 | ss, -40 C, 1.6 V | 0.6 | +6.6 | +4.5 | 4.88 | fit over the whole decay; runner-up 0.328 V at 4.91 % rms against 0.07 % |
| 2 | tt, 27 C, 1.8 V | 0.45 | -2.9 | none | 1.46 | fit over the whole decay; runner-up 0.613 V at 1.14 % rms against 0.29 % |
| 2 | tt, 27 C, 1.8 V | 0.6 | none | none | 1.46 | the decay has two answers, 0.6125 V (0.33 % rms) and 0.4478 V (0.99 % rms) |
| 2 | ff, 125 C, 1.95 V | 0.45 | none | none | 0.54 | the decay has two answers, 0.4405 V (1.84 % rms) and 0.6535 V (2.03 % rms) |
| 2 | ff, 125 C, 1.95 V | 0.6 | none | -64.5 | 0.56 | the decay has two answers, 0.4647 V (1.70 % rms) and 0.6286 V (1.81 % rms) |
| 3 | sf, -40 C, 1.6 V | 0.15 | +5.2 | +4.6 | 1000.00 + 1.75 | read through M1p |
| 3 | sf, -40 C, 1.6 V | 0.18 | +5.4 | +5.1 | 1000.00 + 2.10 | read through M1p |
| 3 | ss, -40 C, 1.6 V | 0.15 | +4.6 | +4.0 | 1000.00 + 1.50 | read through M1p |
| 3 | ss, -40 C, 1.6 V | 0.18 | +4.8 | +4.4 | 1000.00 + 1.77 | read through M1p |
| 3 | ff, 125 C, 1.95 V | 1.76 | -0.3 | -3.6 | 0.05 + 318.44 | read through M1 |
| 3 | fs, 125 C, 1.95 V | 1.76 | -0.2 | -3.1 | 0.06 + 1000.00 | read through M1 |
| 3 | ss, -40 C, 1.6 V | 0.45 | +2.8 | -5.9 | 148.14 + 25.36 | read through M1p |
| 3 | ss, -40 C, 1.6 V | 0.6 | +6.5 | +4.0 | 4.81 + 490.30 | read through M1 |
| 3 | tt, 27 C, 1.8 V | 0.45 | +0.1 | +0.7 | 23.22 + 1.62 | read through M1p |
| 3 | tt, 27 C, 1.8 V | 0.6 | +7.4 | -7.1 | 2.24 + 4.17 | read through M1 |
| 3 | ff, 125 C, 1.95 V | 0.45 | -0.3 | -2.1 | 5.98 + 0.60 | read through M1p |
| 3 | ff, 125 C, 1.95 V | 0.6 | -0.9 | -1.5 | 1.30 + 0.96 | read through M1p |

The 10 nA that form 1 reads from M1 before the delay at 0.15 and 0.18 V is the charge shared with the path
when P rises, not M1's current, which is picoamperes there; the study takes the fall over the whole window. In
form 3 a decay time is given as C low + C high; 1,000 us is where the study's count of samples ends a decay
that does not fall.

Form 2 needs no pin and no delay, but near the crossing of the two branches its decay does not decide between
the two roots. At tt, 0.6 V the second root leaves 0.99 % rms in the current against 0.33 % for the first,
and at ff, 125 C, 0.45 and 0.6 V it leaves 2.03 and 1.81 % against 1.84 and 1.70 %, because the models' own
error in the slope is as large as the difference between the roots. A 100 mV decay did not change that at ff, 125 C (0.81 against
2.29 % and 0.93 against 1.66 %; `LOW_RANGE_DROP_V=0.1 python3 studies/low_range/run.py --forms 2`). It also
fails at the hot, no-load end, where the 20 mV decay of M1 lasts 50 ns and its first samples do not follow
either model (7.5 to 8.7 % rms).

Form 1 reads every point within 15.1 mV (table model) with an ideal delay, but its M1 window is only as good as the delay is
long. At ss, -40 C, 0.45 V, M1 carries 26 nA and falls 2.6 mV in 10 us, and the reading errs by 15 mV. A window
that gives M1 10 mV there needs about 40 us of delay, which on the tile means an RC of that size: some 16 MOhm
of res_xhigh_po against the 2.45 pF of a Cc-sized MIM capacitor, over a hundred times the feedback divider's
125 kOhm half. We count form 1 out of reach on area.

Form 3 reads every point within 7.4 mV with either model and is single-valued by construction. It costs the pin C, and the decay
through the branch that does not conduct ends only at its count of samples. We took form 3.

### The branch as built

xschem/low_range_branch.sch holds M1p (pfet_01v8, 1/4 um, 4 um2 like M1) with its source and n-well on the
pass-gate channel's path node D3, its gate on IN3 and its drain through a switch to VSS, and a second switch
between D3 and M1's drain (D3N). Both switches are the multiplexer's transmission gate, decoded from C and its
inverse without logic gates. With P low, M2 is off and neither branch draws from VIN, and the pass gate sees
only the gates of M1 and M1p. M1p's monitor copies are on MON_PL. The switches in the drain legs are copies of
the multiplexer's, so MON_P, MON_VT and MON_VS cover them.

M1p's source-and-well connection makes its monitor exact in body bias, and its monitor's VSD = VSG differs from
its VSD in use by only the node voltage (0.15 to 0.5 V), not by the 0.6 V of a copy of the pass device with its
source at VIN (design review, finding 12). Any switch sits in a drain leg (finding 14). M1 on the pass gate now
reads through three switches, M1p through two, and the reconstruction counts them so.

On the pass gate, `pass_gate_node` in the package reads each decay that fell at least 5 mV through its own
branch and returns the reading whose decay current is the larger. When neither decay gives a reading, it fails
with "the decays fit neither branch", and a decay through M1p whose current does not follow M1p's model by
5 % rms fails the same way.

### probe_sweep_low

Our own rows probe_sweep_low and probe_sweep_low_mismatch hold the pass gate, forced from 0.15 to 0.5 V, to row
5's 30 mV at every locked corner and over 20 fixed-seed samples. From the same run, tabulated by `python3
studies/probe/summary.py build/signoff/ldo.sim.probe_sweep/spec/probe_sweep --count 8 --only low_range` (each
row the worst over temperature and VIN; the decay time is the sum of both decays of a reading):

| Points | Level (V) | Longest decay (us) | Worst error, table (mV) | Worst error, square law (mV) |
|---|---|---|---|---|
| ff | 0.150 | 26.93 | +4.5 | +3.8 |
| ff | 0.200 | 27.54 | +5.0 | +4.5 |
| ff | 0.250 | 28.49 | +5.2 | +5.1 |
| ff | 0.300 | 30.07 | +5.3 | +5.8 |
| ff | 0.350 | 32.99 | +5.2 | +6.2 |
| ff | 0.400 | 39.11 | +12.9 | -10.9 |
| ff | 0.450 | 50.00 | +10.6 | -19.6 |
| ff | 0.500 | 19.62 | +10.1 | -20.7 |
| fs | 0.150 | 26.70 | +3.8 | +3.2 |
| fs | 0.200 | 27.17 | +4.2 | +3.7 |
| fs | 0.250 | 27.90 | +4.4 | +4.2 |
| fs | 0.300 | 29.02 | +4.5 | +4.8 |
| fs | 0.350 | 30.99 | +4.4 | +5.2 |
| fs | 0.400 | 34.72 | +4.2 | +5.4 |
| fs | 0.450 | 42.83 | +3.9 | +4.8 |
| fs | 0.500 | 50.00 | +9.2 | -21.5 |
| sf | 0.150 | 27.73 | +6.3 | +5.4 |
| sf | 0.200 | 28.76 | +7.1 | +6.5 |
| sf | 0.250 | 30.49 | +7.5 | +7.6 |
| sf | 0.300 | 33.70 | +7.6 | +8.5 |
| sf | 0.350 | 40.47 | +7.3 | +8.8 |
| sf | 0.400 | 50.00 | +12.1 | -12.7 |
| sf | 0.450 | 50.00 | +10.2 | +35.9 |
| sf | 0.500 | 17.10 | +10.0 | -20.2 |
| ss | 0.150 | 27.35 | +5.3 | +4.6 |
| ss | 0.200 | 28.13 | +6.0 | +5.4 |
| ss | 0.250 | 29.36 | +6.3 | +6.2 |
| ss | 0.300 | 31.48 | +6.4 | +7.0 |
| ss | 0.350 | 35.58 | +6.3 | +7.4 |
| ss | 0.400 | 44.52 | +6.0 | +7.1 |
| ss | 0.450 | 50.00 | +5.7 | +7.3 |
| ss | 0.500 | 50.00 | +9.1 | +34.5 |
| tt | 0.150 | 27.13 | +4.9 | +4.2 |
| tt | 0.200 | 27.82 | +5.5 | +4.9 |
| tt | 0.250 | 28.90 | +5.8 | +5.7 |
| tt | 0.300 | 30.73 | +5.9 | +6.4 |
| tt | 0.350 | 34.18 | +5.7 | +6.8 |
| tt | 0.400 | 41.56 | +5.4 | +6.6 |
| tt | 0.450 | 50.00 | +10.2 | -18.2 |
| tt | 0.500 | 50.00 | +9.4 | +24.8 |
| tt Monte Carlo | 0.150 | 25.83 | +6.2 | +6.0 |
| tt Monte Carlo | 0.200 | 25.97 | +5.9 | -5.7 |
| tt Monte Carlo | 0.250 | 26.15 | +5.6 | -6.0 |
| tt Monte Carlo | 0.300 | 26.35 | -5.6 | -6.0 |
| tt Monte Carlo | 0.350 | 26.65 | -5.7 | -5.9 |
| tt Monte Carlo | 0.400 | 27.04 | -5.8 | -5.7 |
| tt Monte Carlo | 0.450 | 27.61 | -5.9 | +5.5 |
| tt Monte Carlo | 0.500 | 15.67 | +13.8 | -5.9 |

| Level (V) | Read through | Readings | Mean error (mV) | Standard deviation (mV) |
|---|---|---|---|---|
| 0.150 | M1p | 20 | +1.60 | 2.93 |
| 0.200 | M1p | 20 | +1.41 | 2.91 |
| 0.250 | M1p | 20 | +1.17 | 2.89 |
| 0.300 | M1p | 20 | +0.99 | 2.86 |
| 0.350 | M1p | 20 | +0.82 | 2.85 |
| 0.400 | M1p | 20 | +0.67 | 2.83 |
| 0.450 | M1p | 20 | +0.53 | 2.81 |
| 0.500 | M1 | 20 | +8.92 | 3.80 |

probe_sweep_low's worst is 12.9 mV (ff, 125 C, 1.95 V, at 0.4 V) and probe_sweep_low_mismatch's 13.9 mV
(sample 2). Through M1p the reading errs by +4 to +8 mV at every corner, the drain-voltage term of M1p: its
monitor's VSD sits at its VSG, in use VSD is larger by the gate voltage.

Mismatch by hand: the kit's 5.856 mV um for pfet_01v8 gives 2.93 mV for M1p's 4 um2, and M1p against the mean of
its two monitor copies 2.93 x sqrt(1.5) = 3.59 mV. The 20 samples give 2.81 to 2.93 mV at every level read
through M1p, 0.8 of the hand figure, which is within the spread of a 20-sample estimate and far from a factor
of 2.

### Decode swaps

Both swap forms are patches in tests/faults/ that `studies/probe/decode_swaps.sh` applies to a copy of the
project before netlisting and running probe_sweep at tt (-40, 27 and 125 C, both ends of VIN):

| Patch | Change | error_mv at tt |
|---|---|---|
| select_decode_swapped_ab | A and B trade places | 1,098 to 1,103 |
| select_decode_swapped_a_inverse | the first level driven by the inverse of A | 736 to 739 |

Both err far beyond the 200 mV that the decode check needs. Their [[fault]] entries come with the probe's layout.

## The probe on the running LDO

ldo (xschem/ldo.sch) is drawn from the symbols of ldo_core and probe. IN0 is on VOUT, IN1 on the divider tap,
IN2 on the EA output and IN3 on the pass gate. ldo_core brings the three inner nodes out as the pins FB, EA and
GATE: their metal 4 tracks run to the left edge of the channel and end in pins there, and ldo_core's DRC, LVS
and extraction pass with them (`signoff run signoff/ldo.toml --only drc,lvs,pex`).

| Port | Function |
|---|---|
| VIN, VSS, VREF, EN, VOUT, SENSE | as ldo_core (LDO core design note) |
| A, B, C, P, TP | the probe's selects, pulse and test pin |
| MON_N, MON_P, MON_VT, MON_VS, MON_PL | the probe's monitor pins |

Every other LDO bench ties A, B, C and P low and the monitor pins to VSS, and leaves TP on a net of its own, so
all of them run with the probe idle on the four nodes.

### The probe_ldo bench

xschem/benches/probe_ldo.sch holds ldo with 100 pF and the load on VOUT, SENSE on VOUT, Cex on TP, and a lone
probe for the test pin's own capacitance, as on the probe cell. From the LDO's operating point the four nodes
are read in turn in one transient, with the precharge, drop, count and M1p rule of probe_sweep, and the monitor
pins are ramped afterwards. The post script prints each node's voltage beside its error (vout_v and
vout_error_mv, and so on for fb, ea and gate), and error_mv, the worst of the four. Every node is counted at
every point, whatever its voltage. At every point the nodes sat within 0.28 mV of their operating point when P
rose, so the select changes and the previous decays had settled within the 2 us precharge.

P's rise kicks the probed node. The selected M1's drain rises from VSS to near VIN within tens of
nanoseconds, M1 leaves the linear region and its channel charge leaves the gate; on the pass-gate channel the
source and n-well of M1p swing with the path as well. How far each node moved from its value at P's rise, over
the 60 points of the probe_ldo run:

| Node | Load | Largest move in the first microsecond | Largest move after it, to the decay's end |
|---|---|---|---|
| VOUT | 0 and 2 mA | 0.1 mV | under 0.01 mV |
| divider tap | 0 / 2 mA | 29.6 / 24.4 mV | 0.16 / 0.23 mV |
| EA output | 0 / 2 mA | 1.8 / 1.3 mV | 0.09 / 0.01 mV |
| pass gate, read through M1 | 0 mA | 467 mV (ss, 27 C, 1.95 V) | 2.9 mV |
| pass gate, read through M1 | 2 mA | 157 mV | 0.10 mV |
| pass gate, read through M1p | 2 mA | 37 mV | 0.02 mV |

The pass gate at no load is held by a few microamperes and settles within 0.1 to 0.56 us, but at its higher
voltages a 30 mV decay lasts only 0.1 to 0.2 us, all inside the kick. A run of the same bench without blanking
read the pass gate at no load with errors of +5.5 to +47 mV, over 30 mV at 7 of the 60 points (worst ff, 27 C,
1.95 V).

Each decay on the running LDO is therefore held for 1 us after P rises before its 30 mV is counted, and the
samples of that microsecond are not used (`--blank-us 1`). The count of 25 us still runs from P's rise. On the
probe cell the inputs are ideal sources, so probe_sweep is not blanked.

### Judging a reading against the undisturbed node

A user wants the node as it stands with P low, not as the kick leaves it (design review, finding 21). Every
reading is therefore compared with ngspice's node twice: at the middle of the samples used, and at the last point
written at or before the decay's start in decays.txt, the instant P rises. Each reading line prints both errors
and the node's movement by the kick (during minus before). The node's own error (vout_error_mv and so on),
error_mv and error_square_mv take the larger of the two comparisons in magnitude, and kick_mv is the largest
movement over the run's readings. A decay whose start lies outside the written waves fails the run. On probe_sweep
the inputs are ideal sources. There both comparisons are equal in every reading and kick_mv is 0, with every other
figure unchanged (tt, 27 C, 1.8 V, the nominal run, sample 12 and low_range = 1 replayed with both forms of the
post script).

We ran two points, `signoff sim signoff/ldo.toml probe_ldo --corner ss --at temp=27 --at vdd=1.95 --at iload=0`
and the same with `--corner sf --at temp=-40 --at vdd=1.95 --at iload=0.002`. signoff hands this bench the
schematics of ldo and probe, and the core in both runs is its schematic (with Cc from EA to SENSE), not the
extracted core of finding 21. The largest move, taken from the node's value before P, and the settling time are
read from each run's tp.txt. The settling time is the time after P rises from which the node stays within 1 mV of
its value at the end of the decay ("P's rise" where it never left that band). Errors are the table model's.

| Point | Node | Before P (V) | Error during the samples (mV) | Error before P (mV) | Kick (mV) | Largest move (mV) | Within 1 mV from (us) | Decay (us) |
|---|---|---|---|---|---|---|---|---|
| ss, 27 C, 1.95 V, 0 mA | VOUT | 1.2025 | +4.81 | +4.81 | 0.00 | +0.06 | P's rise | 1.23 |
| ss, 27 C, 1.95 V, 0 mA | divider tap | 0.6013 | +8.49 | +8.48 | -0.01 | +22.9 | 0.02 | 5.99 |
| ss, 27 C, 1.95 V, 0 mA | EA output | 0.7485 | +8.10 | +8.08 | -0.01 | +1.1 | 0.04 | 2.37 |
| ss, 27 C, 1.95 V, 0 mA | pass gate | 1.2435 | +4.11 | +5.30 | +1.18 | +467 | 1.10 | 1.21 |
| sf, -40 C, 1.95 V, 2 mA | VOUT | 1.1969 | +4.07 | +4.07 | 0.00 | +0.06 | P's rise | 1.15 |
| sf, -40 C, 1.95 V, 2 mA | divider tap | 0.5985 | +8.73 | +8.73 | 0.00 | +18.6 | 0.02 | 4.51 |
| sf, -40 C, 1.95 V, 2 mA | EA output | 0.5442 | +9.18 | +9.18 | 0.00 | +0.7 | P's rise | 8.65 |
| sf, -40 C, 1.95 V, 2 mA | pass gate, through M1 | 0.5106 | +9.69 | +9.69 | 0.00 | +143 | 0.03 | 15.02 |

error_mv is 8.490 mV at ss (the divider tap, during the samples) and 9.691 mV at sf, and kick_mv is 1.183 and
0.005 mV. The runs took 20 s (ss) and 30 s (sf) of wall time, one ngspice thread with the post script. At ss, no
load, the pass gate is still ringing when its decay ends. About its value before P it swings -39.9 mV at 0.22
us, +14.4 mV at 0.49 us, -3.8 mV at 0.77 us and +1.5 mV at 1.04 us. The samples after the 1 us blank sit 0.2 to
1.5 mV above the undisturbed node, and the node stays within 1 mV of its end value only from 1.10 us, 0.1 us
before the decay ends. The blanking stays at 1 us until it is set from the core's kick ring. The error tables
below come from the earlier 60-point run, which compared each reading with the node during the samples only. The two runs above had Cc on SENSE but the gate node as it stood before it was damped
(LDO core design note, Stability at the pass gate). With the damped core the gate comes within 1 mV of its end
value 0.24 to 0.39 us after P rises at ss, 27 C, sf, -40 C and ff, 125 C, 1.95 V, no load, and the sign-off run
gives error_mv at most 9.7 mV and kick_mv at most 0.16 mV over the 60 points.

### Error figures on the running LDO

From the probe_ldo run at every locked corner, -40, 27 and 125 C, both ends of VIN and 0 and 2 mA, tabulated by
`python3 studies/probe/ldo_summary.py` on its folder (each row the worst over temperature and VIN):

| Node | Load (mA) | Corner | Node (V) | Worst error, table (mV) | Worst error, square law (mV) | Read through |
|---|---|---|---|---|---|---|
| VOUT | 0 | ff | 1.202 to 1.208 | +5.2 | +11.8 | M1 |
| VOUT | 0 | fs | 1.201 to 1.214 | +5.2 | +11.4 | M1 |
| VOUT | 0 | sf | 1.202 to 1.205 | +5.2 | +11.6 | M1 |
| VOUT | 0 | ss | 1.201 to 1.205 | +5.3 | +11.3 | M1 |
| VOUT | 0 | tt | 1.202 to 1.206 | +5.2 | +11.5 | M1 |
| VOUT | 2 | ff | 1.196 to 1.198 | +5.3 | +11.8 | M1 |
| VOUT | 2 | fs | 1.191 to 1.196 | +5.3 | +11.3 | M1 |
| VOUT | 2 | sf | 1.197 to 1.198 | +5.3 | +11.6 | M1 |
| VOUT | 2 | ss | 1.196 to 1.197 | +5.3 | +11.3 | M1 |
| VOUT | 2 | tt | 1.196 to 1.198 | +5.3 | +11.5 | M1 |
| feedback tap | 0 | ff | 0.601 to 0.604 | +8.8 | -16.9 | M1 |
| feedback tap | 0 | fs | 0.601 to 0.607 | +8.8 | -18.3 | M1 |
| feedback tap | 0 | sf | 0.601 to 0.602 | +8.8 | -15.1 | M1 |
| feedback tap | 0 | ss | 0.601 to 0.602 | +8.8 | -17.2 | M1 |
| feedback tap | 0 | tt | 0.601 to 0.603 | +8.7 | -16.0 | M1 |
| feedback tap | 2 | ff | 0.598 to 0.599 | +8.8 | -16.9 | M1 |
| feedback tap | 2 | fs | 0.596 to 0.598 | +8.9 | -18.9 | M1 |
| feedback tap | 2 | sf | 0.598 to 0.599 | +8.8 | -15.1 | M1 |
| feedback tap | 2 | ss | 0.598 to 0.599 | +8.9 | -17.6 | M1 |
| feedback tap | 2 | tt | 0.598 to 0.599 | +8.7 | -15.9 | M1 |
| EA output | 0 | ff | 0.711 to 0.777 | +8.3 | -13.0 | M1 |
| EA output | 0 | fs | 0.731 to 0.791 | +8.0 | -14.1 | M1 |
| EA output | 0 | sf | 0.704 to 0.764 | +8.4 | -11.8 | M1 |
| EA output | 0 | ss | 0.723 to 0.779 | +8.2 | -13.0 | M1 |
| EA output | 0 | tt | 0.718 to 0.777 | +8.2 | -13.1 | M1 |
| EA output | 2 | ff | 0.521 to 0.595 | +9.1 | -14.4 | M1 |
| EA output | 2 | fs | 0.536 to 0.601 | +9.5 | +20.6 | M1 |
| EA output | 2 | sf | 0.506 to 0.585 | +9.2 | +13.8 | M1 |
| EA output | 2 | ss | 0.522 to 0.593 | +9.6 | +24.1 | M1 |
| EA output | 2 | tt | 0.524 to 0.594 | +9.3 | -16.1 | M1 |
| pass gate | 0 | ff | 0.771 to 1.549 | +5.3 | +11.6 | M1 |
| pass gate | 0 | fs | 0.807 to 1.585 | +5.1 | +11.3 | M1 |
| pass gate | 0 | sf | 0.668 to 1.451 | +6.0 | +10.7 | M1 |
| pass gate | 0 | ss | 0.706 to 1.486 | +5.8 | +10.8 | M1 |
| pass gate | 0 | tt | 0.738 to 1.518 | +5.6 | +11.2 | M1 |
| pass gate | 2 | ff | 0.243 to 0.831 | +9.1 | -16.6 | M1, M1p |
| pass gate | 2 | fs | 0.257 to 0.843 | +8.3 | -17.1 | M1, M1p |
| pass gate | 2 | sf | 0.118 to 0.713 | +9.7 | -12.0 | M1, M1p |
| pass gate | 2 | ss | 0.137 to 0.729 | +8.4 | -13.5 | M1, M1p |
| pass gate | 2 | tt | 0.189 to 0.779 | +8.8 | -14.9 | M1, M1p |

probe_ldo's worst is 9.7 mV (sf, -40 C, 1.95 V, 2 mA, the pass gate at 0.511 V through M1) against 30 mV. At
2 mA the pass gate reads through M1p where M1's decay ran to its count, from 0.118 V (sf, -40 C, 1.6 V) up to
0.529 V (ss, -40 C, 1.95 V), with +3.1 to +6.8 mV, and through M1 from 0.511 to 0.843 V.

The table model errs positive on every node, by +6 to +10 mV at 0.5 to 0.85 V and +5 mV at VOUT, more at
VIN = 1.95 V than at 1.6 V (the divider tap +6.3 against +8.7 mV). This is M1's drain-voltage term: its monitor's
drain sits at its gate, M1's near VIN. The square law errs by 11 to 12 mV at VOUT and on the pass gate at no
load, by -15 to -19 mV at the divider tap and -12 to +24 mV on the EA output, where M1 is in moderate
inversion; through M1p both models agree within 1 mV.

### Error budget

The plan's budget for row 5 against what the runs measured:

| Term | Budget | Measured | Run |
|---|---|---|---|
| M1 against its monitor copies, threshold mismatch | 3.5 mV sigma, 10 mV at the worst of 80 | 3.28 mV sigma at 0.5 V, 3.50, 3.87 and 4.44 mV at 0.867, 1.233 and 1.6 V | probe_sweep, 20 samples (probe_ldo's locked row has no samples) |
| Current model against the device in saturation | 8 mV | +5.1 to +5.3 mV at VOUT, +8.7 to +8.9 mV at the divider tap, +8.0 to +9.6 mV on the EA output, +0.3 to +9.7 mV on the pass gate through M1, all terms together | probe_ldo |
| Switch and M2 drop model | 4 mV | no effect on the reading: the fitted lambda is 0, so M1's gate is solved from the current alone, and the solved drain only selects the samples that pass the saturation margin | |
| Cex and the test pin's capacitance | 3 mV | the pin adds 0.137 to 0.143 pF, 0.14 % of Cex, which by hand moves a reading by 0.06 mV in weak inversion and 0.6 mV at VOUT | probe_ldo (tp_own_pf) |
| Slope estimate | 2 mV | not measured apart, inside the figures above | |
| P's kick on the probed node (not in the plan) | none | up to +47 mV on the pass gate at no load without blanking; with 1 us of blanking its residue is inside the figures above | probe_ldo with and without blanking |
| Pass gate below 0.5 V through M1p | the channel's sum under 30 mV | +3.1 to +6.8 mV on the running LDO; 2.81 to 2.93 mV sigma over 20 samples against 3.59 mV by hand | probe_ldo, probe_sweep_low_mismatch |
| Sum, taken linearly | 27 mV | worst single reading 9.7 mV on the running LDO, 15.7 mV on the probe cell with mismatch | |

The drain-voltage term is the largest systematic error and stays uncorrected: the diode sweeps cannot separate
lambda from the shape of the curve. It is under the current model's 8 mV at VOUT and on the pass gate at no
load, and 0.7 to 1.7 mV over it at 0.5 to 0.85 V.

### Invisibility

xschem/benches/invisibility.sch holds ldo with P low and ldo_core alone under the same conditions, each with its
own load, 100 pF and a Tian probe between VOUT and SENSE, and no mismatch. Cc hangs on SENSE, so the probe opens
the Miller loop as well as the divider, and SENSE no longer looks like megaohms: each block's loop gain is taken
by voltage and then current injection (Middlebrook's method, as in the loop bench), both blocks excited in the
same two sweeps. A 100 fC kick into each block's gate (100 uA for 1 ns) follows, read with the small-step
bench's measure. The post script (benches/invisibility.py) prints dvout_mv and dpm_deg as magnitudes, each
block's VOUT, phase margin, crossover and kick decay ratio.

In the sign-off run ldo_core has a layout, so signoff hands the bench ldo_core's extracted netlist. It comes
first in the cells file and ngspice keeps the first definition of a subcircuit, so ldo's own core is the
extracted one too, and the two blocks still differ only by the probe. The operating point is solved once, by the
first AC sweep with keepopinfo, with gmin at 3e-12 S and KLU, as before. With the full extraction a run took
55 s at ss, 27 C, 1.95 V, no load, 31 s of it the kick (CI time note, Small-step bound).

| Row | Limit | Worst, ldo_core extracted | Where | Range |
|---|---|---|---|---|
| probe_dvout | at most 2 mV | 0.00007 mV | ss, 27 C, 1.95 V, no load | 0 to 0.00007 mV |
| probe_dpm | at most 2 deg | 1.47 deg | ss, -40 C, 1.95 V, no load | 0.013 to 1.47 deg |

These come from the sign-off run of the present core (58.8 kOhm gate
pull-up, 36 um driver tail, MPD at 1.86 um; LDO core design note, Results
at schematic level), with the operating points solved to a relative
tolerance of a millionth, sweeps included. At the default thousandth a run of the core with
MPD at 1.83 um read 0.377 mV at tt, -40 C, 1.6 V, 2 mA, where one block's
operating point landed 0.38 mV from the other's; with the tighter tolerance
the two agree to 0.03 uV there (`signoff sim signoff/ldo.toml invisibility`,
0.00011 mV at worst, dpm 1.47 deg). Solving the sweeps' own operating
point that tightly later failed once: in the clean-clone CI run of 95f3d49,
whose extraction of ldo_core names its nets differently, gmin stepping at
fs, 27 C, 1.6 V, 2 mA fell into source stepping and ended at VOUT 1.136 V
with no loop gain, so rows 6 gave no value there. The sweeps now keep the
default tolerance, and a second operating point solved to a millionth
after them writes the two outputs; on that run's netlist it reads 1.1931 V
in both blocks and dpm 0.041 deg. The lowest margins are 48.4 deg (ldo)
and 48.7 deg (ldo_core), both at sf, 125 C, 1.95 V, 2 mA, with the extracted
core's gate wiring. The kick, now into the gate, reads at most 0.280 (ldo)
and 0.263 (ldo_core) at sf, -40 C, 1.95 V, no load on the extracted core;
no row holds it, and the ringing rows judge ldo's own kick on the schematic.
On the schematic of both blocks (`--schematic`) the probe moves the margin
by up to 1.70 deg at these loads (LDO core design note, Probe and kick).

On the core with the 125 kOhm pull-up and the 32 um tail, the sign-off run
of commit 15ebcca read 0.0096 mV and 1.765 deg, and on the schematic of both
blocks the probe moved the margin by 2.80 deg (sf, -40 C, 1.95 V, no load).

Before Cc moved to SENSE the bench read only the outer loop, and its worst dpm_deg was 0.479 deg on the
schematic and 0.480 deg with ldo_core extracted (sf, -40 C, 1.95 V, 2 mA), by voltage injection alone.

### Probe leakage

The quiescent bench holds a second, lone probe on its own VIN source. After the LDO's operating point its four
inputs are set to the LDO's node voltages and the bench prints that probe's VIN current as probe_leak_na (P
low, monitors at VSS). From `signoff sim signoff/ldo.toml quiescent --schematic`:

| Corner | -40 C, 1.6 / 1.95 V | 27 C, 1.6 / 1.95 V | 125 C, 1.6 / 1.95 V |
|---|---|---|---|
| tt | 0.041 / 0.057 nA | 0.041 / 0.058 nA | 0.176 / 0.232 nA |
| ss | 0.041 / 0.058 nA | 0.041 / 0.058 nA | 0.068 / 0.093 nA |
| ff | 0.041 / 0.056 nA | 0.047 / 0.065 nA | 0.653 / 0.854 nA |
| sf | 0.041 / 0.057 nA | 0.045 / 0.062 nA | 0.498 / 0.642 nA |
| fs | 0.041 / 0.057 nA | 0.041 / 0.057 nA | 0.086 / 0.115 nA |

A second method gave the same: the difference between the VIN currents of ldo and of ldo_core alone under the
same conditions was 0.85432 nA at ff, 125 C, 1.95 V and 0.11499 nA at fs, 125 C, 1.95 V, against 0.85433 and
0.11500 nA from the lone probe. The bench does not use the difference, because ldo_core alone runs on its
extracted netlist in the sign-off run, which made each quiescent run take minutes. The floor of
0.04 to 0.06 nA, the same at every corner cold, is ngspice's gmin of 1e-12 S across the probe's junctions: at a
gmin of 1e-15 S, ff at -40 C falls to 0.0075 nA. The plan allowed the probe 0.5 uA of the quiescent current.

## Run time

User time of `signoff sim -j 6` (-j 7 for the extracted invisibility runs) on this machine, one ngspice thread a run, post scripts included:

| Bench | Runs | User time | Each |
|---|---|---|---|
| probe_sweep, monitors ramped, 25 us count | 100 | 17.3 min | 10.4 s |
| probe_sweep, monitors swept by DC, 25 us count | 100 | 44.5 min | 26.7 s |
| probe_ldo | 60 | 20.0 min | 20.0 s |
| invisibility on the schematic, 8 of them with the small steps | 68 | 3.4 min | 3.0 s |
| invisibility with ldo_core extracted, KLU, 1 kHz to 100 MHz, op and two AC sweeps, gmin 3e-12 S | 60 | 49.4 min | 49 s |
| invisibility with ldo_core extracted, one AC sweep with its operating point kept | 60 | 20.2 min | 20 s |
| invisibility on the schematic, one AC sweep | 60 | 1.3 min | 1.3 s |

The DC sweeps of the five monitor pins took more than half of probe_sweep's time, which is why both probe
benches ramp them in a transient instead.

These times include the post script, whose fit of the low-range branch then took 4 to 21 s at each
reading of the pass gate below 0.5 V. It now scores every candidate gate voltage at once over arrays, with
the same answers to the last bit, in 0.3 to 1.3 s (CI time note, The probe on the running LDO).
