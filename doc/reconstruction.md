# Probe and reconstruction

The probe reads an internal node through the gate of a sense device and nothing else. It follows Figure 1 and the
1-to-4 multiplexer of "Noninvasive Voltage Measurement Through an On-chip Test Structure" (Basic Concept and
Practical Implementation). With P low, M3 holds the test pin TP at VIN and M2 is off, so no current flows through
any sense device. With P high, M3 is off, M2 is on, and the tester's capacitor Cex (100 pF in the benches)
discharges through M2, two transmission gates and the selected sense device M1. The Python in
`sickle_probe/reconstruct.py` turns the sampled decay back into the node voltage by Algorithm 2 of the paper.

This note covers the probe cell at schematic level: the four NMOS channels, and the pass-gate channel's
low-range branch that reads the gate below 0.5 V. The probe on the running LDO comes later, and is listed in
signoff/pending.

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

For the pass gate, the decay with C low is given as the positional file and the one with C high as
`--m1p-decay`, with `--mon-pl`; the command then prints which branch it read.

Each CSV has a header that names the unit of every column, such as `time [s],tp [V]` and `v [V],i [A]`. A file
that is missing, short (fewer than 8 decay samples or 10 sweep points), garbled, unit-less or not rising in its
first column is refused with a message, and nothing is written.

## The probe_sweep bench

xschem/benches/probe_sweep.sch holds the probe cell with Cex on TP. The four inputs are forced to 0.5, 0.867,
1.233 and 1.6 V, rotated over four passes, so each input covers 0.5 to 1.6 V and a wrong selection errs by at
least 367 mV. The decays of one point run in one transient. Before each decay the selects and levels change
with P low, and TP is precharged for 2 us. Then P rises and the decay is held until TP has fallen 30 mV or
until 50 us have passed (10,000 samples at the 5 ns maximum step), when ngspice stops, P falls and the next
decay begins. The pass gate is read with C low first; when that decay took over 20 us, it is read again with C
high. After the transient the five monitor pins are swept in the same run, so the Monte Carlo samples see the
same mismatch in the decays and the sweeps.

With the parameter low_range = 1 the same bench forces the pass-gate input to 0.15, 0.2, 0.25, 0.3, 0.35, 0.4,
0.45 and 0.5 V, with the other inputs at 0.8, 1.0 and 1.2 V, and reads only the pass gate. Its maximum step is
20 ns, which still gives at least 60 samples on the fastest of these decays.

The post script (benches/probe_sweep.py) writes the tester's view of the run (one CSV per decay and per monitor
pin), reconstructs each reading with both models and compares it with ngspice's node voltage at the middle of
the samples used. It prints each decay's time and ngspice's M1 drain voltage at its end beside its error,
error_mv (the table model, the figure of row 5) and error_square_mv. A decay of the other three inputs that
falls less than 5 mV fails the run; on the pass gate such a decay is read as carrying no reading.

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
(sample 12). With the low-range branch built, the same run gives 12.0 mV and 15.7 mV. Both stay in signoff/pending until the probe has a layout.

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
5's 30 mV at every locked corner and over 20 fixed-seed samples. From `signoff sim signoff/ldo.toml probe_sweep
--schematic`, tabulated by `python3 studies/probe/summary.py build/signoff/ldo.sim.probe_sweep/spec/probe_sweep
--count 8 --only low_range` (each row the worst over temperature and VIN; the decay time is the sum of both
decays of a reading):

| Points | Level (V) | Longest decay (us) | Worst error, table (mV) | Worst error, square law (mV) |
|---|---|---|---|---|
| ff | 0.150 | 51.94 | +4.3 | +3.6 |
| ff | 0.200 | 52.54 | +4.8 | +4.3 |
| ff | 0.250 | 53.48 | +5.0 | +4.9 |
| ff | 0.300 | 55.06 | +5.0 | +5.5 |
| ff | 0.350 | 57.99 | +4.9 | +5.9 |
| ff | 0.400 | 64.09 | +12.8 | -11.2 |
| ff | 0.450 | 78.86 | +10.7 | -19.8 |
| ff | 0.500 | 19.63 | +10.1 | -20.9 |
| fs | 0.150 | 51.70 | +3.9 | +3.3 |
| fs | 0.200 | 52.17 | +4.3 | +3.8 |
| fs | 0.250 | 52.90 | +4.5 | +4.3 |
| fs | 0.300 | 54.02 | +4.6 | +4.9 |
| fs | 0.350 | 55.99 | +4.5 | +5.3 |
| fs | 0.400 | 59.72 | +4.3 | +5.5 |
| fs | 0.450 | 67.81 | +4.0 | +4.9 |
| fs | 0.500 | 88.18 | +9.2 | -21.5 |
| sf | 0.150 | 52.73 | +6.4 | +5.5 |
| sf | 0.200 | 53.76 | +7.2 | +6.5 |
| sf | 0.250 | 55.49 | +7.6 | +7.6 |
| sf | 0.300 | 58.70 | +7.6 | +8.5 |
| sf | 0.350 | 65.45 | +7.4 | +8.8 |
| sf | 0.400 | 81.90 | +12.0 | -12.7 |
| sf | 0.450 | 100.00 | +10.2 | +35.8 |
| sf | 0.500 | 17.10 | +10.0 | -20.0 |
| ss | 0.150 | 52.35 | +5.3 | +4.5 |
| ss | 0.200 | 53.12 | +5.9 | +5.3 |
| ss | 0.250 | 54.35 | +6.3 | +6.2 |
| ss | 0.300 | 56.48 | +6.4 | +6.9 |
| ss | 0.350 | 60.58 | +6.2 | +7.4 |
| ss | 0.400 | 69.53 | +6.1 | +7.2 |
| ss | 0.450 | 92.10 | +5.9 | +7.5 |
| ss | 0.500 | 100.00 | +9.1 | +34.3 |
| tt | 0.150 | 52.13 | +4.8 | +4.0 |
| tt | 0.200 | 52.82 | +5.3 | +4.8 |
| tt | 0.250 | 53.90 | +5.6 | +5.5 |
| tt | 0.300 | 55.73 | +5.7 | +6.2 |
| tt | 0.350 | 59.18 | +5.5 | +6.7 |
| tt | 0.400 | 66.56 | +5.2 | +6.4 |
| tt | 0.450 | 84.83 | +10.2 | -18.2 |
| tt | 0.500 | 83.56 | +9.4 | +24.5 |
| tt Monte Carlo | 0.150 | 50.83 | +6.2 | +6.0 |
| tt Monte Carlo | 0.200 | 50.97 | +6.0 | -5.7 |
| tt Monte Carlo | 0.250 | 51.13 | +5.6 | -5.9 |
| tt Monte Carlo | 0.300 | 51.36 | -5.6 | -6.0 |
| tt Monte Carlo | 0.350 | 51.65 | -5.7 | -5.9 |
| tt Monte Carlo | 0.400 | 52.05 | -5.8 | -5.7 |
| tt Monte Carlo | 0.450 | 44.80 | -5.9 | +5.5 |
| tt Monte Carlo | 0.500 | 15.72 | +13.9 | -5.9 |

| Level (V) | Read through | Readings | Mean error (mV) | Standard deviation (mV) |
|---|---|---|---|---|
| 0.150 | M1p | 20 | +1.60 | 2.95 |
| 0.200 | M1p | 20 | +1.43 | 2.90 |
| 0.250 | M1p | 20 | +1.18 | 2.88 |
| 0.300 | M1p | 20 | +1.00 | 2.86 |
| 0.350 | M1p | 20 | +0.83 | 2.85 |
| 0.400 | M1p | 20 | +0.68 | 2.83 |
| 0.450 | M1p | 20 | +0.55 | 2.81 |
| 0.500 | M1 | 20 | +8.84 | 3.82 |

probe_sweep_low's worst is 12.7 mV (ff, 125 C, 1.95 V, at 0.4 V) and probe_sweep_low_mismatch's 13.9 mV
(sample 2). Through M1p the reading errs by +4 to +8 mV at every corner, the drain-voltage term of M1p: its
monitor's VSD sits at its VSG, in use VSD is larger by the gate voltage.

Mismatch by hand: the kit's 5.856 mV um for pfet_01v8 gives 2.93 mV for M1p's 4 um2, and M1p against the mean of
its two monitor copies 2.93 x sqrt(1.5) = 3.59 mV. The 20 samples give 2.81 to 2.95 mV at every level read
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

## Run time

One probe_sweep run takes 8 to 22 s of ngspice with one thread and 0.7 to 3.8 s of post-processing, the longest
at fs and ss, -40 C, where the 0.5 V decays last 61 to 73 us at a 5 ns step (timed on this machine, pinned to one
core, on the run folders of the signoff run above). The two rows make 50 runs.
