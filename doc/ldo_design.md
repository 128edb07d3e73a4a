# LDO core

ldo_core regulates VOUT to 1.2 V from VIN = 1.6 to 1.95 V with a 0.6 V
reference and a 2:1 divider. The loop has three stages: an error amplifier
(EA), a non-inverting driver and the pfet_01v8 pass array, compensated by a
Miller capacitor from VOUT to the EA output. The source netlist is
design/ldo_core.spice, and xschem/ldo_core.sch is drawn from it by
tools/spice2sch.py. ldo is ldo_core with the probe's ports, which have no
circuit yet.

Figures below come from two runs on this machine:

- **sign-off run**: `signoff run signoff/ldo.toml`, on the schematic netlists,
  at the five locked corners, -40, 27 and 125 C, VIN = 1.6 and 1.95 V, and
  the 40-sample Monte Carlo;
- **study run**: `studies/ldo_core/run.sh`, single points of the same
  netlists with the kit's combined models.

## Circuit

| Block | Devices | Sizes (W/L in um) | Role |
|---|---|---|---|
| Bias | MB1, MB2 (x4), RB; MB3, MB4 | nfet_01v8 2/2, xhigh_po 8 um; pfet_01v8 1/2 x2 | weak-inversion beta multiplier, about 1 uA |
| Start-up | MS1 to MS4 | pfet 0.42/20 pull-up; nfet 4/0.5, 0.42/1, 0.42/0.5 | pulls pb down while nb is low, held off while EN is low |
| Enable | MI1, MI2; ME1 to ME3 | minimum devices; ME3 pfet 1/0.15 | EN low clears nb, lifts pb and pulls the pass gate to VIN |
| EA | MT (x2); MA, MB; MLA, MLB | pfet 1/2; pfet_01v8_lvt 6.5/4; nfet_01v8 4/4 | five-transistor OTA, FB on the diode side |
| EA speed-up | MSE | pfet 0.42/0.5, gate at the pass gate | adds a copy of the pass current to the EA tail |
| Driver | MDT (x20); MD1, MD2 | pfet 1/2; pfet_01v8_lvt 8/1 and 32/1 | pair steered by ea against VREF |
| Driver mirror | MNB; MND (x24) | nfet_01v8 1/0.5 | MD1's current, times 24, sunk from the gate node |
| Gate node | MPD; MGG (x10) | pfet 1/0.15 diode; pfet 1/2 | 1:45 copy of the pass array; standing pull-up |
| Pass | MP | pfet_01v8 45/0.15, 9 fingers | pass array |
| Compensation | XCC | cap_mim_m3_1 35 x 35 um, 2.45 pF | VOUT to ea |
| Divider | XR1xx, XR2xx | res_xhigh_po_0p35, 17 um units | five strings of five units per half, 125 kOhm and 149 um2 of body per half |

### Driver

The EA output (ea) sits between 0.4 and 0.9 V, far below what a PMOS input
would need to switch off at 125 C, so the driver is a pfet_01v8_lvt pair that
compares ea with VREF. The side that ea steers feeds the NMOS mirror MNB/MND,
which sinks current from the gate node. When ea rises, the sink falls and the
gate rises, so the stage is non-inverting and the Miller capacitor from VOUT
to ea sees an inverting driver plus pass device.

The gate node is loaded by MPD, a diode-connected pfet of the pass array's
length and 1/45 of its width. The gate conductance is therefore a 1:45 copy of
the pass device's gm, and the gate pole follows the load. MGG adds a standing
pull-up of about 5 uA. It keeps current in MNB and MD1 at no load, and it
lifts the gate to VIN when the driver is off, so hot leakage cannot build up
at the output. MD2 is four times wider than MD1 to move the pair's switching
point down, because the lvt MD1 leaks at 125 C with ea at the EA's ceiling.

MSE copies the pass current into the EA tail, which is what lets the EA slew
the 2.45 pF Miller capacitor during a load step. At no load it carries
nanoamperes, so it adds nothing to the quiescent current.

### Bias and enable

The beta multiplier has a zero-current state. MS1 pulls the start-up node up
whenever nb is low, and MS3 then pulls pb down until the reference runs and
MS2 clears the node again. EN low clears nb, lifts pb, holds the start-up
node low (MS4) and pulls the pass gate to VIN through ME3. A PMOS switch is
used for ME3 because it only ever passes VIN.

## Results at schematic level

All from the sign-off run. Every binding row of this issue is met on the
schematic at every corner and condition.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| vout | 1.164 to 1.236 V | 1.2092 V | fs, 125 C, 1.6 V, 0 mA | 1.1946 to 1.2092 V |
| vout_mismatch | 1.164 to 1.236 V | 1.1799 V | tt, -40 C, 1.6 V, 2 mA, sample 16 | 1.1799 to 1.2185 V |
| undershoot | at most 150 mV | 97.9 mV | ss, 125 C, 1.6 V | 63.8 to 97.9 mV |
| phase_margin | at least 45 deg | 72.3 deg | ff, 125 C, 1.95 V, 0 mA | 72.3 to 87.6 deg |
| phase_margin_midload | at least 45 deg | 85.3 deg | ff, 27 C, 1.6 V, 0.05 mA | 85.3 to 87.9 deg |
| ringing | at most 0.3 | 0 | every point | 0 |
| ringing_midload | at most 0.3 | 0 | every point | 0 |
| quiescent | at most 60 uA | 33.8 uA | ff, 125 C, 1.95 V | 16.6 to 33.8 uA |
| startup | 1.164 to 1.236 V | 1.1945 V | fs, 125 C, 1.6 V | 1.1945 to 1.1999 V |
| startup_en_late | 1.164 to 1.236 V | 1.1945 V | fs, 125 C, 1.6 V | 1.1945 to 1.1999 V |
| startup_en_repeat | 1.164 to 1.236 V | 1.1945 V | fs, 125 C, 1.6 V | 1.1945 to 1.1999 V |

A decay ratio of 0 means that no second extremum larger than 1 % of the
first (and 20 uV) was found after the 200 uA step: the output returns without
overshoot at every corner and load.

## Stretch rows

The stretch rows gate nothing; their misses stand here for the datasheet
notes (sign-off run).

| Row | Limit | Result | Where it misses |
|---|---|---|---|
| dropout | at most 200 mV | 235 to 353 mV | every corner and temperature; worst sf, -40 C |
| line_regulation | at most 5 mV/V | 1.2 to 8.4 mV/V | fs, 125 C and one other point |
| psrr_10k | at least 40 dB | 34.9 to 54.2 dB | fs, 125 C, 1.6 V and one other point |

Dropout is set by the array size, which the planted fault and the 25 to
35 % rule hold at 45 um. The worst line-regulation and PSRR figures are both
at fs, 125 C. Neither has been worked on yet.

## Inner loop at 2 mA

Above a few hundred kilohertz ea follows VOUT through Cc, so the driver, the
gate node, the pass device and the 100 pF load form an inner loop. Its
crossover is A_driver gm_pass / (2 pi C_L), where A_driver is the low-frequency
gain from ea to the gate. The study run measures A_driver and the driver's
-3 dB frequency (the gate and mirror poles together) from v(gate)/v(ea) in a
closed-loop AC run at 2 mA.

| Corner | gm_pass | A_driver | Inner crossover | Driver -3 dB | Ratio |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 6.73 mS | 3.32 | 35.5 MHz | 60.3 MHz | 1.70 |
| ss, -40 C, 1.6 V | 6.32 mS | 2.05 | 20.6 MHz | 46.1 MHz | 2.24 |
| sf, -40 C, 1.6 V | 6.41 mS | 1.94 | 19.8 MHz | 41.8 MHz | 2.11 |
| ff, 125 C, 1.95 V | 5.98 mS | 3.64 | 34.6 MHz | 46.8 MHz | 1.35 |
| fs, 125 C, 1.95 V | 6.06 mS | 3.38 | 32.6 MHz | 48.7 MHz | 1.49 |

The rule of the architecture note (driver poles well above the crossover) is
only just met hot: the ratio is 1.35 to 1.5 at ff and fs, 125 C. The small-step
bench nevertheless shows no second extremum at any corner, so the inner loop
does not ring at the 100 ns edge. We keep this as a known weak point. The
driver mirror was widened from 16 to 24 units and the driver tail from 14 to
20 units to hold VOUT at 2 mA in the Monte Carlo at -40 C and 1.6 V, where
single samples fell to 0.66, 1.05 and 1.11 V before, and that raised A_driver
and the mirror's capacitance. A smaller MND unit or a larger MPD ratio are the
next steps if the extracted layout loses margin here.

The plan's figure of 20 mS for gm_pass at 2 mA is too high for this kit:
the 45 um array gives 6.0 to 6.7 mS, because at 2 mA it runs at gm/Id of
about 3 to 3.4 /V.

## Pass array and the driver's floor

The array is sized at the worst corners for drive, sf and ss at -40 C and
VIN = 1.6 V, with VOUT held at 1.164 V (the bottom of row 1) and the
amplifier driven fully on, so that the gate sits at the driver's real floor
(study run, pass_floor):

| Corner | Gate floor | 45 um array | Margin over 2 mA | Halved array (5 of 9 fingers) |
|---|---|---|---|---|
| ss, -40 C, 1.6 V | 0.062 V | 2.59 mA | 29 % | 1.44 mA |
| sf, -40 C, 1.6 V | 0.053 V | 2.54 mA | 27 % | 1.41 mA |

The floor is that low because MND can pull the gate node almost to ground.
With 50 um the margin would have been 41 to 44 %, past the 25 to 35 % that the
plan allows, so the array has 9 fingers of 5 um. The halved array cannot
carry the load. Through the load_step bench at the same corners it lets VOUT
fall by 793 mV (ss) and 695 mV (sf) and stay there, against 90 and 84 mV
for the full array (study run), so the planted fault fails row 2. Its
[[fault]] entry comes with the layout.

## No-load phase margin and quiescent current

The lowest phase margin is at no load, where the pass device carries only the
divider current. It is 72.3 deg at ff, 125 C, 1.95 V and at least 72.8 deg at
every other corner and supply (sign-off run). No bleeder is used. The margin comes from
the gate pull-up, which keeps MD1 and the mirror biased at no load, and from
the crossover of 160 to 288 kHz at no load set by the 2.45 pF Cc.

Quiescent current by branch at no load (study run, iq_branches):

| Branch | Budget typ / worst | tt, 27 C, 1.8 V | ff, 125 C, 1.95 V | fs, 125 C, 1.95 V | ss, -40 C, 1.6 V |
|---|---|---|---|---|---|
| EA tail | 4 / 6 uA | 0.97 uA | 1.54 uA | 1.27 uA | 0.64 uA |
| Driver tail | 8 / 14 uA | 9.69 uA | 15.44 uA | 12.68 uA | 6.42 uA |
| Gate pull-up (returns through MND) | none | 4.85 uA | 7.13 uA | 6.07 uA | 3.27 uA |
| Bias | 3 / 5 uA (with start-up) | 1.95 uA | 3.10 uA | 2.54 uA | 1.31 uA |
| Start-up pull-up | | 0.54 uA | 0.80 uA | 0.76 uA | 0.29 uA |
| Pass (divider and feedback) | 5 / 7 uA | 4.81 uA | 5.71 uA | 4.84 uA | 4.18 uA |
| Total VIN current | 25 / 39.5 uA | 23.0 uA | 33.8 uA | 28.3 uA | 16.6 uA |

The gate pull-up is a line that the plan's budget does not have, and the
driver tail is over its budget at the hot corners because it was widened for
the cold Monte Carlo. No bleeder is used, and the total stays under the
planned worst case of 39.5 uA and the 60 uA limit.

## Driver top and hot leakage

At ff and fs, 125 C, 1.95 V and no load the loop holds the gate 0.20 and
0.23 V below VIN, where the pass array carries 5.7 and 4.8 uA, the divider's
current, and VOUT is 1.206 V (study run, driver_top). The gate sits there
because the loop puts it there, not because the driver runs out. With SENSE
tied to VIN, so that the EA drives the driver fully off, the gate rises to
within 13 uV of VIN and the array leaks 0.84 uA (ff) and 0.62 uA (fs)
(study run, driver_off). That is less than the divider draws, so VOUT cannot
drift up at no load.

## Mismatch budget

The divider is five parallel strings of five 17 um units per half. The kit
gives 4.64 % um for the body of res_xhigh_po:

- one unit: 4.64 % / sqrt(0.35 x 17) = 1.90 %;
- one half (25 units): 1.90 % / 5 = 0.380 %;
- the tap ratio: 0.5 x sqrt(2) x 0.380 % = 0.269 %;
- VOUT: 1.2 V x 0.269 % = 3.2 mV sigma.

The divider alone, with the kit's mismatch and 200 fixed seeds, gives
3.44 mV sigma (study run, divider_mc), 6 % above the hand calculation. A
sigma from 200 samples is good to about 5 %, so the two agree, and a factor
of 2 either way would show. The run takes about 15 minutes on one core.

The pfet_01v8_lvt pair is 26 um2 per device. At the kit's 10.89 mV um that is 2.1 mV per device, 3.0 mV between the two and 6.0 mV at VOUT. With
the NMOS load, the total by hand is about 7 mV. The sign-off Monte Carlo gives
6.7 to 6.9 mV sigma at each of its twelve points, against the plan's 7.5 mV.

## Quarter-size Cc

The planted fault shrinks Cc to a quarter (17.5 x 17.5 um). Through the loop
bench at no load (study run, quarter_loop):

| Corner | Phase margin |
|---|---|
| ff, 125 C, 1.95 V | 38.0 deg |
| ff, -40 C, 1.6 V | 41.6 deg |
| fs, -40 C, 1.6 V | 43.3 deg |
| tt, 27 C, 1.8 V | 57.6 deg |

The fault fails the phase_margin row at ff, 125 C, where the full-size design
has 72.3 deg, and at ff and fs, -40 C, 1.6 V. The [[fault]] entry comes with the
layout, as the plan sets out.

The phase margins in this note are computed by benches/measure.py from the
two Tian injections. For the full-size core at tt, 27 C, 1.8 V and no load,
ngspice's own measure on the same data gives 82.360 deg and measure.py gives
82.360 deg (study run).

## Second review of the plan

- The loop and small-step benches also run at 0.05, 0.2, 0.5 and 1 mA
  (rows phase_margin_midload and ringing_midload). The lowest mid-load margin
  is 85.3 deg, higher than at no load, and no step rings.
- The startup_en bench ramps VIN over 200 us with EN low, raises EN at
  300 us and reads VOUT 20 us later, then pulls EN low for 50 us and reads
  VOUT 20 us after the second rising edge. Both readings are within
  1.1945 to 1.1999 V at every corner.
- With MS3 deleted, so that the reference can stay off, both start-up
  benches fail at tt, 27 C, 1.8 V: VOUT reads 23 uV (startup) and 4.6 and
  4.7 uV (startup_en) (study run). The locked start-up bench catches a dead
  branch on this circuit too.

## Operating-point convergence

On the kit's models ngspice can settle on false operating points of this
block: VOUT at -4 to -11 V, with the feedback tap hundreds of volts away,
where the poly resistors' voltage coefficients no longer hold. The benches
add a clamp that acts only below ground, set starting guesses for VOUT and the
feedback tap, and solve again with source stepping when a first solution lies
outside the rails. Source stepping alone failed at 125 C and no load, and
gmin stepping alone at some cold full-load samples.
