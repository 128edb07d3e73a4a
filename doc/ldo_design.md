# LDO core

ldo_core regulates VOUT to 1.2 V from VIN = 1.6 to 1.95 V with a 0.6 V
reference and a 2:1 divider. The loop has three stages: an error amplifier
(EA), a non-inverting driver and the pfet_01v8 pass array, compensated by a
Miller capacitor from SENSE to the EA output. SENSE is tied to VOUT at the
load, so in every bench but the loop benches Cc acts from VOUT. The source netlist is
design/ldo_core.spice, and xschem/ldo_core.sch is drawn from it by
tools/spice2sch.py. The matched devices, the pass array, Cc and the divider
are instances of the library's cells (XEA, XLOAD, XDRV, XDMIR, XPB, XPASS,
XCC, XDIV), so the schematic holds the same dummies and units as the layout
(see the layout note). ldo is ldo_core and the probe, whose sense devices sit
on VOUT and on ldo_core's pins FB, EA and GATE (reconstruction note); every
bench below runs on ldo with the probe idle.

Figures below come from three runs on this machine, all on the core with
the mended enable input and the 55 um pass array at L = 0.18 um, with the
library's cells instanced. The enable study run's "before" core is the first
core, kept as studies/enable/ldo_core_before.spice.

- **sign-off run**: `signoff run signoff/ldo.toml`, on the schematic netlists,
  at the five locked corners, -40, 27 and 125 C, VIN = 1.6 and 1.95 V, and
  the 40-sample Monte Carlo;
- **study run**: `studies/ldo_core/run.sh`, single points of the same
  netlists with the kit's combined models;
- **enable study run**: `studies/enable/run.sh`, the EN thresholds at every
  locked point, the enable-path faults through the shutdown bench, and the
  shorted divider unit through the whole schematic-level sign-off.

## Circuit

| Block | Devices | Sizes (W/L in um) | Role |
|---|---|---|---|
| Bias | MB1, MB2 (x4), RB; XPB (A, B) | nfet_01v8 2/2, xhigh_po 8 um; pfet_01v8 2/2 each | weak-inversion beta multiplier, about 1 uA |
| Start-up | MS1 to MS4 | pfet 0.42/20 pull-up gated by enb; nfet 4/0.5, 0.42/1, 0.42/0.5 | pulls pb down while nb is low, held off while EN is low |
| Enable input | MI1, MI2; MI3, MI4 | pfet 4/1 and nfet 0.42/8; pfet and nfet 0.42/0.15 | input inverter (enb) with its threshold near half VIN, then a buffer (eni) |
| Enable switches | ME1 to ME3 | nfet 0.42/0.15; pfet 0.42/0.15; ME3 pfet 1/0.15 | enb clears nb; eni low lifts pb and pulls the pass gate to VIN |
| EA | XPB (C); XEA; XLOAD | pfet 2/2; pfet_01v8_lvt 6.5/4 each; nfet_01v8 4/4 each | five-transistor OTA, FB on the diode side |
| EA speed-up | MSE | pfet 0.42/0.5, gate at the pass gate | adds a copy of the pass current to the EA tail |
| Driver | XPB (D); XDRV | pfet 36/2; pfet_01v8_lvt 8/1 and 32/1 | pair steered by ea against VREF |
| Driver mirror | XDMIR | nfet_01v8 units of 1/0.5, 1 and 24 | MD1's current, times 24, sunk from the gate node |
| Gate node | MPD; XRG; XPB (E) | pfet 1.86/0.18 diode; xhigh_po 8 um, 58.8 kOhm at tt, 27 C; pfet 10/2 | 1:29.6 copy of the pass array; pull-up resistor to VIN; standing pull-up |
| Pass | XPASS | pfet_01v8 55/0.18, 11 fingers of 5 um | pass array |
| Compensation | XCC | four cap_mim_m3_1 units of 17.5 x 17.5 um, 2.49 pF | top plate on ea, bottom plate on SENSE |
| Divider | XDIV | res_xhigh_po_0p35, 17 um units, 15 dummies | five strings of five units per half, 125 kOhm and 149 um2 of body per half |

### Driver

The EA output (ea) sits between 0.4 and 0.9 V, far below what a PMOS input
would need to switch off at 125 C, so the driver is a pfet_01v8_lvt pair that
compares ea with VREF. The side that ea steers feeds the NMOS mirror MNB/MND,
which sinks current from the gate node. When ea rises, the sink falls and the
gate rises, so the stage is non-inverting and the Miller capacitor from VOUT
to ea sees an inverting driver plus pass device.

The gate node is loaded by MPD, a diode-connected pfet of the pass array's
length and 1/29.6 of its width (1.86 um against 55 um), so part of the gate
conductance is a copy of the pass device's gm and follows the load.
XRG, a 58.8 kOhm resistor from the gate to VIN, adds a conductance that does
not vanish at no load, where MPD carries only a thirtieth of the divider's
current. It is sized so that the probe's gate channel moves the loop by less
than row 6's 2 deg (see Stability at the pass gate). The mirror's output E (XPB) adds a
standing pull-up of about 5 uA. With XRG it keeps current in MND and MD1 at
no load, and it lifts the gate to VIN when the driver is off, so hot leakage
cannot build up at the output. MD2 is four times wider than MD1 to move the pair's switching
point down, because the lvt MD1 leaks at 125 C with ea at the EA's ceiling.

MSE copies the pass current into the EA tail, which is what lets the EA slew
the 2.49 pF Miller capacitor during a load step. At no load it carries
nanoamperes, so it adds nothing to the quiescent current.

### Bias and enable

The beta multiplier has a zero-current state. MS1 pulls the start-up node up
whenever nb is low, and MS3 then pulls pb down until the reference runs and
MS2 clears the node again. EN low clears nb (ME1), lifts pb (ME2), holds the
start-up node low (MS4), turns MS1 off and pulls the pass gate to VIN through
ME3. A PMOS switch is used for ME3 because it only ever passes VIN.

EN reaches only the gates of MI1 and MI2, an inverter whose output enb is
buffered into eni. Every switch sees enb or eni, which swing from rail to
rail, so no switch is half on while EN sits between the rails. In the first
core ME2 and ME3 took EN on their gates directly: with EN a few hundred
millivolts below VIN they conducted partly, the bias and the start-up branch
fought, and the block fell into a relaxation oscillation (see Enable input
and shutdown).

## Results at schematic level

All from the sign-off run of the present core (`signoff run
signoff/ldo.toml` with its pending list, Cc on SENSE, MPD 1:29.6, XRG at
58.8 kOhm and the driver tail at 36 um; 30.6 min on eight cores beside the
extracted study), except vout_mismatch. In that run one Monte Carlo sample
(36, tt, 125 C, 1.95 V, 2 mA) read 1.373 V: gmin stepping had ended with the
pass gate at -16.7 V, a false solution that the benches' check of VOUT and
FB did not see. Every bench with that check now also holds the gate inside
the rails before it falls back to source stepping, and `signoff sim
signoff/ldo.toml regulation --schematic` then gives the row below (sample 36
at 1.2153 V by source stepping in a hand rerun of its deck). Every binding
and project row is met on the schematic at every corner and condition. Rows 6 (probe_dvout, probe_dpm) run with ldo_core extracted and
are given in the reconstruction note.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| vout | 1.164 to 1.236 V | 1.2167 V | fs, 125 C, 1.6 V, 0 mA | 1.1911 to 1.2167 V |
| vout_mismatch | 1.164 to 1.236 V | 1.2269 V | tt, 125 C, 1.6 V, 0 mA, sample 27 | 1.1802 to 1.2269 V |
| undershoot | at most 150 mV | 100.2 mV | fs, 125 C, 1.6 V | 48.3 to 100.2 mV |
| phase_margin | at least 45 deg | 66.0 deg | ss, 125 C, 1.95 V, 2 mA | 66.0 to 95.1 deg |
| phase_margin_midload | at least 45 deg | 63.4 deg | ss, 125 C, 1.95 V, 0.5 mA | 63.4 to 78.2 deg |
| ringing | at most 0.3 | 0.173 | ff, 125 C, 1.95 V, 0 mA | 0.051 to 0.173 |
| ringing_midload | at most 0.3 | 0.099 | ff, -40 C, 1.95 V, 1 mA | 0.031 to 0.099 |
| quiescent | at most 60 uA | 54.8 uA | ff, 125 C, 1.95 V | 34.9 to 54.8 uA |
| startup | 1.164 to 1.236 V | 1.1911 V | fs, 125 C, 1.6 V | 1.1911 to 1.1985 V |
| startup_en_late | 1.164 to 1.236 V | 1.1911 V | fs, 125 C, 1.6 V | 1.1911 to 1.1984 V |
| startup_en_repeat | 1.164 to 1.236 V | 1.1911 V | fs, 125 C, 1.6 V | 1.1911 to 1.1984 V |
| shutdown | at most 2 uA | 0.068 uA | fs, 125 C, 1.95 V | 0.0001 to 0.068 uA |
| shutdown_en_level | at most 2 uA | 0.149 uA | ff, 125 C, 1.95 V | 0.0007 to 0.149 uA |
| en_level_vout | 1.164 to 1.236 V | 1.2167 V | fs, 125 C, 1.6 V, 0 mA | 1.1911 to 1.2167 V |
| en_level_ripple | at most 5 mV | 0 | every point | 0 |

The phase margins are read by the loop bench's Tian probe between VOUT and
SENSE, which with Cc on SENSE opens the Miller loop as well as the divider.
The ringing rows read successive extrema of VOUT and of the gate after each
200 uA step and after a 100 fC kick into the gate; the worst reading of
every point is the kick's. A peak-to-peak of 0 means that VOUT's least and
greatest value over the last 80 us agree to the printed digits.

Two changes to the ringing measure and its bench came with this run. The
kick had drawn its charge out of the gate (Stability at the pass gate,
Probe and kick), and the gate then read 0.300 to 0.525 at the no-load
points, the core's large-signal recovery rather than a ring. And a kink of
0.09 mV in the gate where the 100 ns load ramp ends, 5.7 mV from its final
value, read 1.0155 as a pair of extrema at ss, 125 C, 1.6 V, 2 mA; a pair
now counts only when the swing between its two extrema is a tenth of the
event's largest deviation too, which a ring about the final value always
has (tests/test_measure.py holds that case, a shoulder like the extracted
core's and a one-sided pair just either side of the tenth). With 1.6 pF from
the gate to VIN (the planted gate_cap_vin case) the ringing row misses at 44
of its 60 points, up to 1.63 (ss, 125 C, 1.95 V, no load), so the faults
check catches it.

The quiescent current rose from 34.4 uA, before the gate was damped, to
47.5 uA with the 32 um driver tail and the 125 kOhm pull-up resistor, and to
54.8 uA with the 36 um tail and the 58.8 kOhm resistor, which draws its
VSG/R at no load. The undershoot fell from 105.5 to 100.2 mV at the same
point; which of the changes moved it has not been traced.

The library's cells draw the matched devices as two-finger units with end
dummies (the EA pair in fingers of 1.625 um, the bias mirror in fingers of
0.5 um), and Cc as four 17.5 um units (2.49 pF). Against the flat core of
the same sizes, the schematic moved as follows: VOUT's range widened from
1.1941 to 1.2090 V to 1.1914 to 1.2144 V, the undershoot rose from 92.1 to
95.0 mV, and the Monte Carlo sigma at VOUT rose from 5.9 to 6.1 mV to 6.7 to
7.0 mV at its twelve points.

## Stretch rows

The stretch rows gate nothing; their misses stand here for the datasheet
notes (sign-off run).

| Row | Limit | Result | Where it misses |
|---|---|---|---|
| dropout | at most 200 mV | 258 to 363 mV | every corner and temperature; worst sf, -40 C |
| line_regulation | at most 5 mV/V | 1.08 to 12.4 mV/V | fs, 125 C |
| psrr_10k | at least 40 dB | 31.8 to 56.1 dB | fs, 125 C, 1.6 V |

These are the figures of the present core in the sign-off run of the sweeps
held inside the rails (Gmin stepping and the probe). Before it, the
dropout's worst points wandered: 500 mV at sf, -40 C, and in the run of the
same core with MPD at 1.83 um 566 mV at tt, -40 C and 495 mV at ss, 125 C.
The one at sf, -40 C was a false solution at VIN = 1.68 V. On the core with the 125 kOhm resistor and
the 32 um tail the run gave 264 to 565 mV, 0.96 to 12.4 mV/V and 31.9 to
56.1 dB. The paragraph below describes the run before the gate was damped
(dropout 249 to 510 mV, line regulation 0.51 to 11.6 mV/V, PSRR 32.8 to
56.8 dB).

Dropout is set by the array size, which the planted fault and the 25 to
35 % rule hold at 55 um (L = 0.18 um), and by the driver's floor. The
worst line-regulation and PSRR figures are both at fs, 125 C. All three got
worse when the library cells were instanced (the flat core gave 351 mV,
7.3 mV/V and 36.5 dB). The 510 mV at sf, -40 C is not the circuit's: a
hand rerun of that deck with ngspice showed the DC sweep jumping to a false
solution (VOUT at -9.02 V) from VIN = 1.69 V down, and with any one cell put
back as its flat devices the same deck gives 350 to 355 mV. The other 14
corners moved by less than 6 mV. The dropout bench now holds its sweep inside
the rails (Gmin stepping and the probe). The line-regulation and PSRR losses are
real; reverting one cell at a time at fs, 125 C points mostly at the EA pair
and the EA load in their split fingers (hand reruns, not kept). None of the
three rows has been worked on yet.

## Enable input and shutdown

### Benches and rows

- **shutdown** starts the block from 0 V (VIN and EN ramped together over
  1 us, as in the start-up bench), runs it for 29 us, then pulls EN to
  en_frac x VIN and averages the VIN current from 131 to 151 us, with no load
  and 100 pF on VOUT. Starting from the running state means that a fault which
  keeps the bias or the driver on shows as current, which an operating point
  from scratch could miss (the beta multiplier also has a zero-current state).
  Rows shutdown (EN at 0 V) and shutdown_en_level (EN at 0.3 VIN), each at
  most 2 uA at every locked corner, temperature and supply.
- **en_level** holds EN at 0.7 VIN and runs 100 us from the operating point
  with the regulation bench's solver settings. It prints the least and the
  greatest VOUT of the last 80 us, both under the name vout, so row
  en_level_vout holds each to row 1's window, and their difference as
  vout_pp_mv (row en_level_ripple, at most 5 mV). It also prints the start-up
  node's greatest voltage over the window. Both rows run at every locked
  corner, temperature and supply, at 0 and 2 mA.

### The first core

The enable switches ME2 and ME3 took EN on their gates, and MS1 pulled the
start-up node up whether the block was on or off. Through the new benches
(enable study run, "before"):

- en_level at fs, 125 C, 1.95 V, 2 mA: VOUT swings from 0.230 to 1.359 V
  (1128 mV peak to peak) and the start-up node sits at 1.33 V. ME2 and ME3
  are half on with EN 0.585 V below VIN; the bias and the start-up branch
  fight and relax.
- shutdown: 3.07 uA at ff, 125 C, 1.95 V with EN at 0 V (row missed at one
  point of 30), and 5.63 uA with EN at 0.3 VIN (missed at 6 points). Of the
  3.1 uA at EN = 0 V, an operating point of the same state gives 2.27 uA in
  the pass array, which leaks into the divider with VOUT at 0.48 V, and
  0.80 uA in MS1, held against MS4.

### The mended core

Three changes, each at its cause:

1. **Input stage.** EN drives only MI1 and MI2, an inverter whose threshold
   sits near half VIN, and MI3 and MI4 buffer it. enb and eni swing rail to
   rail, and every switch takes one of them, so none is half on for EN
   anywhere in the two ranges. MI1 (pfet 4/1 um) is made strong against MI2
   (nfet 0.42/8 um) because the cold pfet_01v8 is weak: with equal devices
   the threshold fell to about 0.34 VIN at sf, -40 C, 1.6 V (single-cell runs
   while sizing, not kept). The long devices also hold the through current
   down with EN at 0.3 or 0.7 VIN. A Schmitt trigger and a weak keeper were
   both tried while sizing; at sf and ss, -40 C, 1.6 V, where the input pfet
   is near its threshold, each pushed the falling threshold below 0.3 VIN or
   kept the output from switching at all, so the input has no hysteresis.
2. **Start-up pull-up.** MS1's gate is on enb instead of VSS, so it is on
   only while the block is enabled. It draws 0.29 to 0.80 uA then, as before.
3. **Pass device length.** The kit's pfet_01v8 at its shortest length leaks
   far more than one step longer: a single 45 um device with its gate at VIN
   and 1.47 V across it at ff, 125 C carries 2.28 uA at L = 0.15 um and
   20 nA at L = 0.18 um (enable study run, pass_length). The array is now 11 fingers of
   5 um at L = 0.18 um, and MPD follows it (1.22/0.18 um, still a 1:45 copy),
   which keeps the drive margin at the driver's floor (Pass array and the
   driver's floor).

Results (sign-off run): shutdown at most 0.068 uA (fs, 125 C, 1.95 V),
shutdown_en_level at most 0.148 uA (ff, 125 C, 1.95 V), en_level_vout 1.1914
to 1.2144 V and en_level_ripple 0 at every point. Every other row that was
met is still met at every corner (Results at schematic level). The start-up
node reads 4.4 to 17.9 mV over the en_level window at every point, highest at
fs, -40 C, 1.95 V, so MS3's gate is far below its threshold and the start-up
branch is off in normal operation.

### EN thresholds

studies/enable/en_threshold.sp ramps EN from 0 to VIN over 100 us, holds it
for 20 us and ramps it back over 100 us, with 2 mA of load, and reads EN where
eni crosses half VIN. The figures are fractions of VIN (enable study run):

| Corner | Temp | Rising, 1.6 V | Falling, 1.6 V | Rising, 1.95 V | Falling, 1.95 V |
|---|---|---|---|---|---|
| tt | -40 C | 0.404 | 0.371 | 0.434 | 0.425 |
| tt | 27 C | 0.433 | 0.416 | 0.477 | 0.469 |
| tt | 125 C | 0.496 | 0.486 | 0.542 | 0.536 |
| ss | -40 C | 0.412 | 0.371 | 0.435 | 0.425 |
| ss | 27 C | 0.438 | 0.418 | 0.477 | 0.469 |
| ss | 125 C | 0.498 | 0.487 | 0.543 | 0.536 |
| ff | -40 C | 0.396 | 0.370 | 0.433 | 0.426 |
| ff | 27 C | 0.429 | 0.415 | 0.476 | 0.470 |
| ff | 125 C | 0.494 | 0.485 | 0.542 | 0.536 |
| sf | -40 C | 0.379 | 0.345 | 0.412 | 0.403 |
| sf | 27 C | 0.407 | 0.390 | 0.455 | 0.447 |
| sf | 125 C | 0.469 | 0.459 | 0.520 | 0.514 |
| fs | -40 C | 0.429 | 0.396 | 0.456 | 0.447 |
| fs | 27 C | 0.459 | 0.443 | 0.499 | 0.491 |
| fs | 125 C | 0.523 | 0.513 | 0.565 | 0.558 |

The thresholds lie between 0.345 and 0.565 VIN. The smallest margin is
0.045 VIN (72 mV) above the 0.3 VIN off level, falling at sf, -40 C, 1.6 V;
the margin below the 0.7 VIN on level is at least 0.135 VIN. VOUT with EN
high on the ramp was 1.191 V or more at every point. The circuit has no
hysteresis; we read the gap between the rising and falling figures (up to
0.04 VIN, cold) as the delay of the weak input stage on the ramp, which
has not been measured on its own. Between 0.3 and 0.7 VIN the block's state
is not specified.

### Faults in the enable path

The three enable-path faults that the catastrophic-fault draws left, through
the shutdown bench at every point of its two rows (enable study run). "Before"
is the first core, "after" the mended one; MI1 is the input pfet in both.

| Fault | Core | shutdown (EN at 0 V) | shutdown_en_level (EN at 0.3 VIN) | Caught |
|---|---|---|---|---|
| none | before | 0.28 to 3.07 uA, 1 point over | 0.29 to 5.63 uA, 6 over | (the core itself misses) |
| ME2 drain open | before | 0.29 to 3.12 uA, 2 over | 0.30 to 5.68 uA, 6 over | not told apart from the core |
| MI1 drain open | before | 26.5 to 95.7 uA, all over | 0.33 to 72.4 uA, 28 over | yes |
| MI1 gate to source | before | 1.6 to 1.95 A, all over | 1.12 to 1.37 A, all over | yes |
| none | after | 0.0001 to 0.068 uA (sign-off run) | 0.0012 to 0.148 uA (sign-off run) | (met) |
| ME2 drain open | after | 0.015 to 0.109 uA | 0.016 to 0.197 uA | no |
| MI1 drain open | after | 16.5 to 34.5 uA, all over | 16.5 to 34.4 uA, all over | yes |
| MI1 gate to source | after | 1.6 to 1.95 A, all over | 1.12 to 1.37 A, all over | yes |

With MI1's drain open, enb never rises, so the block stays on and draws its
quiescent current. With MI1's gate shorted to its source the bench's EN
source is tied to VIN through 1 Ohm. ME2 with its drain open still passes:
with EN low, ME1 clears nb, so the bias stops and MB3 (the diode of the bias mirror) lets
pb rise towards VIN by itself; ME2 only pins pb at VIN. The fault moves the
worst shutdown current from 0.068 to 0.109 uA and from 0.148 to 0.197 uA,
far inside the 2 uA row. It is listed in signoff/pending under the LDO core's
release row. ME2 is kept, because a PMOS line held hard at VIN keeps every
PMOS current source off whatever the leakage.

### Shorted divider unit

The same draws left one more survivor: one 17 um unit of the divider's upper
half shorted (XR3 of divider_feedback), which moves the tap ratio by a
twenty-fifth of the upper half. Through the whole schematic-level sign-off
(enable study run, a configuration that differs from signoff/ldo.toml only
in its name, its schematic and the absence of the core's layout), VOUT falls
by about 28 mV, to 1.1635 to 1.1855 V without mismatch. On the present core
that is caught: vout misses at one point (1.1635 V at fs, 125 C, 1.6 V,
2 mA), and so do startup, startup_en_late, startup_en_repeat and
en_level_vout at the same corner; vout_mismatch misses with 91 of its 480
samples under 1.164 V, the worst at 1.1506 V (tt, -40 C, 1.6 V, 2 mA, sample
24). On the flat core, whose VOUT sat 2.7 mV higher there, only
vout_mismatch caught it (61 of 480 samples). The margin of the plain rows is
under a millivolt, so the Monte Carlo row is the one that holds this fault.

## Stability at the pass gate

Cc closes a second loop besides the divider's: VOUT, Cc, ea, the driver, the
gate node, the pass device and back to VOUT. With Cc's bottom plate on VOUT a
Tian probe between VOUT and SENSE left that Miller loop closed and read the
outer loop only (84.5 deg at ss, 27 C, 1.95 V, no load). Cc's bottom plate
now hangs on SENSE, so the loop bench's probe opens both loops. Every loop
also passes through the pass device's gate, so the stability study
(`studies/stability/run.py`, "stability run" below) breaks the gate net
between the driver side (MND, MPD, XRG, the pull-up, ME3, the probe's gate
channel and a stand-in for wiring) and the pass array with its copy MSE, and
injects voltage and current there. At each point it prints both breaks, both
crossovers and the 100 fC kick's decay ratio on the gate and on VOUT, with
the small-step bench's measure and kick.

The two breaks agree. On the committed core with the probe attached and no
stand-in, at ss, 27 C, 1.95 V, no load, the SENSE break (the loop bench in
the sign-off run) and the gate break (stability run) read 73.30 and
73.43 deg, with crossovers of 1.160 and 1.165 MHz. Over the 180 points of
the stability run with the stand-in, the SENSE break reads 0.2 deg below to
6.0 deg above the gate break, the most at 2 mA (ff, 125 C, 1.6 V), where the
loop through the EA tail copy MSE stays closed at SENSE.

### The gate pole against the Miller crossover

Above a few hundred kilohertz ea follows SENSE through Cc, so the Miller
loop's gain is that of the driver and the pass device into the 100 pF load.
By hand:

- gate conductance G = gm(MPD) + 1/R(XRG) + the output conductances on the node;
- driver gain A = 24 gm(pair) / G, with gm(pair) the two sides of the lvt pair
  in series, because the pair's source is a current source;
- Miller crossover fc = A gm(pass) / (2 pi C_L);
- gate pole fg = G / (2 pi C_gate), where C_gate holds the devices on the
  node, the probe's M1 and M1p, the 150 fF stand-in, and MND's gate-drain
  overlap seen through the mirror (24 times its value, about 150 fF);
- mirror pole fm = gm(MD1) / (2 pi C_db);
- phase margin 90 deg - atan(fc / fg) - atan(fc / fm).

`studies/stability/hand.py` reads the devices' parameters from one operating
point and prints the hand figures beside the stability run's, on the
committed core with the probe and the 150 fF stand-in:

| Point | G | A | gm(pass) | C_gate | fg | fm | fc by hand | fc simulated | Margin by hand | Simulated |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V, no load | 23.8 uS | 10.4 | 0.073 mS | 418 fF | 9.1 MHz | 35 MHz | 1.22 MHz | 1.23 MHz | 80.4 deg | 70.8 deg |
| tt, 27 C, 1.8 V, 2 mA | 346 uS | 2.9 | 7.39 mS | 419 fF | 131 MHz | 142 MHz | 34.0 MHz | 30.6 MHz | 62.1 deg | 63.4 deg |
| ss, 125 C, 1.95 V, no load | 18.7 uS | 8.1 | 0.054 mS | 432 fF | 6.9 MHz | 19 MHz | 0.69 MHz | 0.81 MHz | 82.2 deg | 68.5 deg |
| ff, 125 C, 1.95 V, 2 mA | 321 uS | 3.0 | 6.98 mS | 428 fF | 119 MHz | 135 MHz | 33.3 MHz | 29.8 MHz | 60.5 deg | 60.5 deg |

The crossovers agree within 15 %, and at 2 mA the margins within 1.3 deg.
At no load the hand figure is 9.5 to 14 deg high. It takes the gate as one pole;
a second lag near the crossover at no load (the pass device's gate-drain
capacitance into the weakly held VOUT, or the EA output's own pole) has not
been traced. At no load the gate pole sits seven to nine times above the
crossover (four to five times with the 125 kOhm resistor), where a tenth of the gate conductance (MPD's, a thirtieth of the
divider's 5 uA) used to leave it at about the crossover itself: on the core
before this change the stability run read 20.4 deg at ss, 125 C, 1.95 V, no
load.

### Sizing

The damping was designed with the probe attached and 150 fF added to the
gate for wiring, for at least 55 deg at the gate break at every corner,
temperature, supply and load (0, 50 u, 200 u, 500 u, 1 m and 2 mA). Each
line below is one stability run over the grid named.

| Gate node | Grid | Least gate-break margin | Cost |
|---|---|---|---|
| MPD 1:45, pull-up only (before) | all 180 points | 20.4 deg (ss, 125 C, 1.95 V, no load) | |
| adding XRG of 125 kOhm | -40 and 125 C; 0, 1 and 2 mA | 42.5 deg (ss, 125 C, 1.95 V, 1 mA) | |
| MPD 1:22 alone | -40 and 125 C; 0, 1 and 2 mA | 28.4 deg (ss, 125 C, 1.95 V, no load) | |
| MPD 1:22 and XRG 125 kOhm | all | 61.4 deg | out of regulation at sf, -40 C, 1.6 V, 2 mA (VOUT 1.152 V) |
| MPD 1:30 and XRG 125 kOhm | all | 55.7 deg (ss, 125 C, 1.95 V, 50 uA) | regulates to 2.2 mA at sf, -40 C, 1.6 V |
| MPD 1:30 and XRG 100 kOhm | all | 56.5 deg | 2.2 mA out of regulation at sf, -40 C, 1.6 V |
| MPD 1:30, XRG 125 kOhm, driver tail 32 um | all | 54.9 deg (ss, 125 C, 1.95 V, 1 mA) | regulates to 2.4 mA at sf and ss, -40 C, 1.6 V; the probe moves the SENSE-break margin by 2.81 deg without the stand-in |
| MPD 1:30, XRG 125 kOhm, pull-up moved into the driver tail | all | 55.1 deg | VOUT 1.2429 V at fs, 125 C, 1.6 V, no load |
| MPD 1:30, XRG 58.8 kOhm (8 um), driver tail 36 um | all | 54.99 deg (ss, 125 C, 1.95 V, 1 mA) | regulates to 2.4 mA at sf and ss, -40 C, 1.6 V; quiescent current 54.8 uA at ff, 125 C, 1.95 V |
| MPD 1.86 um (1:29.6), XRG 58.8 kOhm, driver tail 36 um (built) | all | 55.50 deg (ss, 125 C, 1.95 V, 1 mA) | regulates to 2.4 mA at sf and ss, -40 C, 1.6 V (VOUT 1.1904 and 1.1934 V) |

Moving the pull-up's 10 um output into the driver tail would have bought drive
at no cost in quiescent current, but the larger tail makes the lvt MD1 leak
more at 125 C, and without the standing pull-up the gate then sits low
enough that the hot pass leakage lifts VOUT past row 1. A smaller resistor or
a wider replica raises the margin but costs drive: the resistor draws VSG/R
at full load, and MPD a thirtieth of the pass current, and MND must sink both
at the driver's floor. With MPD 1:30 and XRG at 125 kOhm the core regulated
only to 2.2 mA at sf and ss, -40 C, 1.6 V (VOUT 1.1912 and 1.1932 V), with
2.3 mA out of regulation at sf, so the driver tail (XPB's output D) grew
from 20 to 32 um, so that MND can sink 1.6 times as much at the floor. The
larger tail raised the driver's gain at the middle loads, and the least
margin fell from 55.7 to 54.9 deg. A 1:27 replica (MPD 2.0 um) gives
57.0 deg at the weakest points but leaves sf, -40 C, 1.6 V out of regulation
at 2.4 mA, so we kept 1:30 and the drive.

On the schematic that core still let the probe move the loop by more than
row 6's 2 deg: 2.81 deg at the SENSE break without the stand-in (sf, -40 C,
1.95 V, no load; `signoff sim signoff/ldo.toml invisibility --schematic`
read 2.80 deg and 11 of 60 points over 2 deg) and 2.4 deg at the gate break
with it. With ldo_core extracted in both blocks, as the sign-off run has it,
row 6 read 1.765 deg; why the extracted pair moves less has not been
traced. The probe's gate channel puts M1 and M1p, 4 um2 each,
on the gate. At no load
M1's channel is inverted (the gate sits near 1 V, M1's source at VSS), M1
holds M1p's source and body at VSS, and M1p's gate is in accumulation, so
the two add close to their full oxide capacitance. Tying M1's gate to VSS in
the study's netlist took 2.4 deg of the 2.81 deg shift away, and tying M1p's
1.5 deg (the two overlap, since M1 off also lets M1p's body float). Both are
at the least area that the error budget allows (the plan, Probe), so the
core must carry them.

The shift falls as the gate's conductance rises, and the resistor is the
only part of that conductance that does not follow the load. The lines below
are stability runs with `--edit` on the XRG line and on the pb mirror's XMD
line of the netlist of the 32 um core. "Shift" is the SENSE-break margin
without the probe less that with it, without the stand-in, at sf, ss and tt,
-40, 27 and 125 C, 1.95 V, no load. "Drive" is VOUT at sf, -40 C, 1.6 V,
2.4 mA. "Margin" is the least gate-break margin with the stand-in at ss and
ff, 125 C, 1.95 V, 50 uA to 2 mA. "Iq" is the VIN current at ff, 125 C,
1.95 V, no load, from an operating point of the run's netlist. "Hot" is VOUT
at fs, 125 C, 1.6 V, no load.

| XRG | Tail | Shift | Drive | Margin | Iq | Hot |
|---|---|---|---|---|---|---|
| 125 kOhm (17 um) | 32 um | 2.81 deg | 1.1923 V | 54.9 deg (whole grid) | 47.5 uA | 1.2189 V |
| 88 kOhm (12 um) | 32 um | 2.28 deg | out of regulation | 55.0 deg | | 1.2167 V |
| 73 kOhm (10 um) | 32 um | 2.00 deg | out of regulation | 55.2 deg | | 1.2155 V |
| 66 kOhm (9 um) | 32 um | 1.86 deg | out of regulation | | | 1.2148 V |
| 66 kOhm, standing pull-up removed | 32 um | 1.60 deg | out of regulation | | | 1.2278 V |
| 81 kOhm (11 um), standing pull-up removed | 32 um | 1.79 deg | 1.1913 V | | | 1.2330 V |
| 73 kOhm | 36 um | 2.02 deg | 1.1927 V | 54.8 deg | 53.2 uA | |
| 73 kOhm | 40 um | 2.03 deg | 1.1938 V | 54.5 deg | | 1.2219 V |
| 66 kOhm | 36 um | 1.86 deg | 1.1922 V | 54.9 deg | 53.9 uA | 1.2177 V |
| 66 kOhm | 40 um | 1.87 deg | 1.1936 V | 54.6 deg | 57.0 uA | 1.2208 V |
| 58.8 kOhm (8 um, built) | 36 um | 1.71 deg | 1.1913 V | 54.99 deg | 54.8 uA | 1.2167 V |
| 58.8 kOhm | 38 um | 1.71 deg | 1.1927 V | 54.8 deg | 56.3 uA | 1.2182 V |
| 58.8 kOhm | 40 um | 1.71 deg | 1.1933 V | 54.7 deg | 57.9 uA | 1.2197 V |
| 52 kOhm (7 um) | 36 um | 1.53 deg | out of regulation | 55.1 deg | 55.9 uA | 1.2156 V |
| 66 kOhm, MPD 1:33 | 32 um | 1.86 deg | 1.1921 V | 52.1 deg | | 1.2148 V |

The resistances are at tt, 27 C (58.8 and 125.2 kOhm by an operating point
of the two lone resistors; the others scaled by length). Without the
standing pull-up the hot VOUT climbs toward row 1's 1.236 V, and a wider
tail buys drive at the cost of margin and quiescent current, so the core
takes 8 um and 36 um: the shift falls to 1.71 deg and the drive and the hot
VOUT hold. The least gate-break margin over the whole grid was then
54.99 deg (ss, 125 C, 1.95 V, 1 mA), 0.01 deg under the 55 deg aim; the
7 um resistor would reach 55.1 deg but loses the 2.4 mA drive at sf. The
middle loads' margin rests on MPD's share of the gate conductance, and MPD
at 1.86 um instead of 1.83 um (1:29.6) raised the least margin over the
whole grid to 55.50 deg, with VOUT at 1.1904 and 1.1934 V at sf and ss,
-40 C, 1.6 V, 2.4 mA (against 1.1913 and 1.1935 V), a shift of 1.70 deg in
the table's terms and the same hot VOUT (stability runs with `--edit` on
the XMPD line). The built core has MPD at 1.86 um.

### Probe and kick

On the built core the probe moves the gate-break margin with the stand-in by
at most 1.78 deg (sf, -40 C, 1.95 V, 50 uA, 64.03 against 65.81 deg;
stability runs with and without the probe), within the 2 deg aimed at.
Without the stand-in, at the SENSE break, it moves it by at most 1.70 deg at
the loads of row 6 (no load and 2 mA), but by 2.13 deg at 50 uA (sf, -40 C,
1.95 V, 70.29 against 72.42 deg) and 2.09 deg at sf, 27 C, 1.95 V, 50 uA,
loads that row 6 does not run. Those points are listed in signoff/pending
with row 6.

The kick is 100 fC into the gate, the sense in which P's rising edge couples
into the probed node through M1. Until this change the benches drew the
charge out of the gate instead: ngspice drives a current source's current
from its first node to its second through the source, and the kick's source
had the gate first. Drawn out of the gate at no load, the 1 ns kick moved
the gate down by about 0.5 V, the pass device carried milliamperes for the
10 ns that the gate took to recover, and VOUT rose by 16 mV. With no sink at
the output the loop then held the gate up to 261 mV above its final value
while the divider discharged the load, so the gate read 0.21 to 0.53 (sf,
-40 C, 1.95 V) on the core with the 125 kOhm resistor, a large-signal
recovery rather than a ring. Into the gate at no load the kick turns the
pass device off, and VOUT can lose at most the divider's current while the
gate recovers; every point then reads at most 0.199 on the gate and on VOUT
with the stand-in (stability runs). The large-signal recovery from a
charge drawn out of the gate is not judged by any row; it resembles the
recovery from a fast load release, which no row of the specification runs
either.

The kick on the running LDO is also what the probe gives the gate when P
rises. On the core with the 125 kOhm resistor the gate came within 1 mV of
its value at the end of the decay 0.24 to 0.39 us after P rose at ss, 27 C,
sf, -40 C and ff, 125 C, 1.95 V, no load (probe_ldo through `signoff sim`),
so the 1 us blanking of probe_ldo was kept. That was not rerun on the built
core, whose gate conductance at no load is higher; probe_ldo's row, which
compares each reading with the node before P rises, holds on it (Results at
schematic level).

The plan's figure of 20 mS for gm_pass at 2 mA is too high for this kit:
the 55 um array gives 6.8 to 7.4 mS, because at 2 mA it runs at gm/Id of
about 3.4 to 3.7 /V.

## Pass array and the driver's floor

The floors below are from the core before the gate was damped; the present
core regulates up to 2.4 mA at sf and ss, -40 C, 1.6 V (Stability at the
pass gate).

The array is sized at the worst corners for drive, sf and ss at -40 C and
VIN = 1.6 V, with VOUT held at 1.164 V (the bottom of row 1) and the
amplifier driven fully on, so that the gate sits at the driver's real floor
(study run, pass_floor):

| Corner | Gate floor | 55 um array | Margin over 2 mA | Halved array (6 of 11 fingers) |
|---|---|---|---|---|
| ss, -40 C, 1.6 V | 0.053 V | 2.64 mA | 32 % | 1.44 mA |
| sf, -40 C, 1.6 V | 0.050 V | 2.54 mA | 27 % | 1.38 mA |

The floor is that low because MND can pull the gate node almost to ground.
The length is 0.18 um rather than the kit's shortest 0.15 um because of the
shutdown current (see Enable input and shutdown). At 0.18 um, 45 um of width
would give 2.11 mA with its gate at 0.062 V (5 % margin; a lone device at
ss, -40 C, 1.6 V, enable study run, pass_length), against 2.59 mA at 0.15 um,
so the array has 11 fingers of 5 um (2.57 mA on its own there) and keeps the
25 to 35 % that the plan allows. The halved array cannot carry the load. Through the
load_step bench at the same corners it lets VOUT fall by 1081 mV (ss) and
1104 mV (sf) and stay there, against 84 and 77 mV for the full array (study
run), so the planted fault fails row 2. Its [[fault]] entry comes with the
layout.

## No-load phase margin and quiescent current

The figures of this section are from the core before it was damped at the
pass gate (Cc on VOUT, MPD 1:45, no XRG, driver tail 20 um); see Results at
schematic level and Stability at the pass gate for the present core.

The lowest phase margin is at no load, where the pass device carries only the
divider current. It is 76.2 deg at ff, -40 C, 1.6 V and at least 78.4 deg at
every other corner and supply (sign-off run). No bleeder is used. The margin
comes from the gate pull-up, which keeps MD1 and the mirror biased at no load,
and from the low crossover set by the 2.49 pF Cc: 211 kHz at tt, 27 C, 1.8 V
and no load (study run, measure.py on quarter_loop's full-size deck).

Quiescent current by branch at no load (study run, iq_branches):

| Branch | Budget typ / worst | tt, 27 C, 1.8 V | ff, 125 C, 1.95 V | fs, 125 C, 1.95 V | ss, -40 C, 1.6 V |
|---|---|---|---|---|---|
| EA tail | 4 / 6 uA | 0.97 uA | 1.55 uA | 1.28 uA | 0.64 uA |
| Driver tail | 8 / 14 uA | 9.72 uA | 15.40 uA | 12.38 uA | 6.48 uA |
| Gate pull-up (returns through MND) | none | 4.87 uA | 7.62 uA | 6.11 uA | 3.32 uA |
| Bias | 3 / 5 uA (with start-up) | 1.96 uA | 3.11 uA | 2.56 uA | 1.32 uA |
| Start-up pull-up | | 0.54 uA | 0.80 uA | 0.76 uA | 0.29 uA |
| Pass (divider and feedback) | 5 / 7 uA | 4.81 uA | 5.69 uA | 4.84 uA | 4.18 uA |
| Total VIN current | 25 / 39.5 uA | 23.1 uA | 34.4 uA | 28.2 uA | 16.5 uA |
| Probe with P low, monitors at VSS (quiescent bench, probe_leak_na) | under 0.5 uA | 0.041 nA (tt, 27 C, 1.6 V) | 0.854 nA | 0.115 nA | 0.041 nA (1.6 V) |

The gate pull-up is a line that the plan's budget does not have, and the
driver tail is over its budget at the hot corners because it was widened for
the cold Monte Carlo. No bleeder is used, and the total stays under the
planned worst case of 39.5 uA and the 60 uA limit. The start-up pull-up
runs whenever the block is enabled; it is off with EN low.

## Driver top and hot leakage

At ff and fs, 125 C, 1.95 V and no load the loop holds the gate 0.40 and
0.37 V below VIN, where the pass array carries 5.7 and 4.8 uA, the divider's
current, and VOUT is 1.206 and 1.208 V (study run, driver_top). The gate sits there
because the loop puts it there, not because the driver runs out. With SENSE
tied to VIN, so that the EA drives the driver fully off, the gate rises to
within 12 uV (ff) and 9 uV (fs) of VIN and the array leaks 37 nA and 43 nA
(study run, driver_off), against 0.84 and 0.62 uA for the 45 um array at
L = 0.15 um. That is far less than the divider draws, so VOUT cannot drift up
at no load.

## Mismatch budget

The divider is five parallel strings of five 17 um units per half. The kit
gives 4.64 % um for the body of res_xhigh_po:

- one unit: 4.64 % / sqrt(0.35 x 17) = 1.90 %;
- one half (25 units): 1.90 % / 5 = 0.380 %;
- the tap ratio: 0.5 x sqrt(2) x 0.380 % = 0.269 %;
- VOUT: 1.2 V x 0.269 % = 3.2 mV sigma.

The divider alone (divider_feedback's netlist, dummies included), with the
kit's mismatch and 200 fixed seeds, gives 2.84 mV sigma (study run,
divider_mc), 12 % under the hand calculation. The flat divider of the same
units gave 3.44 mV with the same seeds' numbering, and signoff's divider_ratio
row on the extracted cell gives 3.28 mV (layout primitives note, Matching).
A sigma from 200 samples is good to about 5 %, so the study run sits about
2.4 standard errors under the hand figure; a factor of 2 either way would
still show. The run takes about 15 minutes on one core.

The pfet_01v8_lvt pair is 26 um2 per device. At the kit's 10.89 mV um that is 2.1 mV per device, 3.0 mV between the two and 6.0 mV at VOUT. With
the NMOS load, the total by hand is about 7 mV. The sign-off Monte Carlo gives
6.7 to 7.0 mV sigma at each of its twelve points (40 samples each), against
the plan's 7.5 mV.

## Quarter-size Cc

This section was run with Cc on VOUT and the gate node before damping; the
fault has not been rerun on the present core.

The planted fault shrinks Cc to a quarter, one of mim_cap_cc's four 17.5 um
units. Through the loop bench at no load (study run, quarter_loop):

| Corner | Phase margin |
|---|---|
| ff, 125 C, 1.95 V | 54.1 deg |
| ff, -40 C, 1.6 V | 46.0 deg |
| fs, -40 C, 1.6 V | 49.2 deg |
| tt, 27 C, 1.8 V | 59.8 deg |

Through the loop bench at every point of the phase_margin row (study run,
quarter-size Cc through the phase-margin rows), the fault now passes the row:
the lowest margin is 45.98 deg at ff, -40 C, 1.6 V and no load, then
49.1 deg (ff, -40 C, 1.95 V) and 49.2 deg (fs, -40 C, 1.6 V). With the
45 um array at L = 0.15 um the fault gave 38.0 deg at ff, 125 C, and the
flat core with the 55 um array missed the row by 0.07 deg at one point.
The longer pass device and the library's cells damp the loop better, so the
fault as planned (caught by phase_margin) is not caught on the schematic.
The design is not weakened to catch it; the fault's row in signoff/pending
says so, and its [[fault]] entry, which comes with the layout, must name a
row that fails, or stay listed as not caught.

The phase margins in this note are computed by benches/measure.py from the
two Tian injections. For the full-size core at tt, 27 C, 1.8 V and no load,
ngspice's own measure on the same data gives 83.066 deg and measure.py gives
83.066 deg (study run).

## Second review of the plan

- The loop and small-step benches also run at 0.05, 0.2, 0.5 and 1 mA
  (rows phase_margin_midload and ringing_midload). The lowest mid-load margin
  is 84.9 deg, higher than at no load, and no step rings.
- The startup_en bench ramps VIN over 200 us with EN low, raises EN at
  300 us and reads VOUT 20 us later, then pulls EN low for 50 us and reads
  VOUT 20 us after the second rising edge. Both readings are within
  1.1914 to 1.1984 V at every corner.
- With MS3 deleted, so that the reference can stay off, both start-up
  benches fail at tt, 27 C, 1.8 V: VOUT reads 5.7 uV (startup) and 0.07 and
  0.54 uV (startup_en) (study run). The locked start-up bench catches a dead
  branch on this circuit too.

## Operating-point convergence

On the kit's models ngspice can settle on false operating points of this
block: VOUT at -4 to -11 V, with the feedback tap hundreds of volts away,
where the poly resistors' voltage coefficients no longer hold. The benches
add a clamp that acts only below ground, set starting guesses for VOUT and the
feedback tap, and solve again with source stepping when a first solution lies
outside the rails. Source stepping alone failed at 125 C and no load, and
gmin stepping alone at some cold full-load samples.

### Gmin stepping and the probe

With P and C low, the probe's sense nodes (W, X0, X1, D0 to D3 and D3N)
sit at ground through the M1 devices, and DP in the low-range branch is held
only by the leakage of M1P and of the switch that grounds it when C is high.
DP floats by design, because M1P must carry no current while the high range
reads D3. We reran the regulation bench's 60 points without mismatch from the
sign-off run of the present core (copies of its run folders, one ngspice run
each) and counted the runs that ngspice put into gmin stepping:

| Variant | Runs in gmin stepping |
|---|---|
| ldo as signed off | 30 of 60 |
| ldo_core alone | 8 of 60 |
| ldo without the low-range branch | 13 of 60 |
| ldo with a node set of the probe's P-low state | 7 of 60 |
| ldo with itl1 = 400 | 18 of 60 |

Every bench with ldo except invisibility now starts from that P-low state
(DP at 0.1 V, the sense nodes at 0 V). In the sign-off run of this change,
202 of the 540 regulation runs reached gmin stepping (346 before), 24 of the
60 probe_ldo runs (43), 9 of the 180 loop runs (78) and 9 of the 180
small_step runs (83). The remaining runs are the core's own. At ff, -40 C,
1.6 V, 2 mA, the core alone converges directly from a node set of the gate at
0.5 V but not from its exact solution (0.243 V), so Newton's method is not
held up by a floating node there.

DC sweeps are different. At sf, -40 C, nearly every point of dropout's
sweep (97 of 101) went into gmin stepping, with or without the bench's clamp
and load sources, and at itl2 = 200, rshunt = 1e12 or KLU. With ldo_core
alone 52 did. With `ngbehavior=a` in place of the `hsa` that signoff's
.spiceinit sets, 3 did, but VOUT moved by 1.6 mV, so the compatibility mode
changes the models' reading. We have not found which card causes it.

One sweep point landed on a false solution (VIN = 1.68 V, VOUT at 0 V and
the gate at 17.08 V), and the measure read the 1 % edge there, so dropout
printed 500.3 mV. Dropout and line_regulation now test every point of their
sweeps against the rails (VOUT, the feedback tap and the gate within -0.1 V
and VIN + 0.1 V). A sweep with a point outside is run again with source
stepping, and each point is taken from a sweep that holds it inside. If
neither sweep does, the bench prints no figure and the run fails. At sf,
-40 C the first sweep had one point outside and the second another (VIN =
1.65 V, gate at -14.0 V), and dropout reads 362.6 mV (`signoff sim
signoff/ldo.toml dropout --corner sf --at temp=-40`). Line regulation at
fs, 125 C reads 12.36 mV/V with every point inside the rails and VOUT rising
smoothly from 1.1911 to 1.1955 V, so that figure is the circuit's.
