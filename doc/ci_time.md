# CI time

CI must end within 60 minutes on the machine that runs it, which has eight
cores; we plan for 45 minutes and aim at two cores (7,200 core-seconds for
everything). Unless a section says otherwise, the figures below come from
`.ci/run` on a clean clone of main, pinned to two cores with `taskset -c 0,1`
and started with an empty HOME.

## Measured

| Step | Generator core landing | Matched primitives (e912b4d) | Enable input (99fd02a) | Core layout (fafbb28) |
|---|---|---|---|---|
| pytest | 0.4 s (40 tests) | 40 s (215 tests) | 38 s (222 tests) | 38 s (297 tests) |
| `signoff run signoff/primitives.toml` | 5 s (7 cells) | 80 s (19 cells, 3 matching rows of 200 samples) | 74 s | 83 s (20 cells) |
| `signoff run signoff/ldo.toml` | 0 s (no bench) | 1,043 s | 1,123 s (shutdown and en_level added) | 1,316 s (ldo_core's DRC, LVS and extraction, and the schematic with the library's cells) |
| `make test` | | 1,174 s | 1,243 s | 1,450 s |
| whole `.ci/run` | 18 s | 1,184 s (19 min 44 s) | 1,252 s (20 min 52 s) | 1,459 s (24 min 19 s) |

The run of 44849ea, one commit before fafbb28 with the same code, took
1,532 s while studies ran on the machine's other six cores; the table gives
the run of fafbb28, which shared the machine only with that run's end.

The pytest run grew with the matching-bench tests, which run ngspice on
planted offsets.

## LDO benches

One run of each bench was timed on its own (one ngspice thread, tt, -40 C,
1.6 V, or 27 C for dropout) from the run folders of the schematic-level
sign-off run of the LDO core with the 50 um array. shutdown and en_level were
timed later as whole `signoff sim -j 1` runs of one point (shutdown at ff,
fs and tt, en_level at fs, 125 C, 1.95 V, 2 mA), which includes signoff's own
set-up, on the core with the 55 um array at L = 0.18 um. The count is the number of
runs that `signoff run signoff/ldo.toml` makes for the locked and project
rows of the bench, Monte Carlo samples included.

| Bench | Runs | Time each | Target | Core-seconds |
|---|---|---|---|---|
| regulation (operating point, 40-sample Monte Carlo) | 540 | 0.40 s | 1 s | 216 |
| quiescent | 30 | 0.26 s | 3 s | 8 |
| loop (post script not timed) | 180 | 0.29 s | 3 s | 52 |
| small_step (post script not timed) | 180 | 5.9 s | 3 s | 1,060 |
| load_step | 30 | 4.0 s | 5 s | 120 |
| startup | 30 | 3.6 s | 3 s | 109 |
| startup_en | 30 | 10.9 s | 3 s | 328 |
| dropout | 15 | 1.1 s | 3 s | 17 |
| line_regulation | 15 | 0.72 s | 3 s | 11 |
| psrr | 30 | 0.55 s | 3 s | 17 |
| shutdown (EN at 0 and at 0.3 VIN) | 60 | 2.9 s | 3 s | 174 |
| en_level | 60 | 2.2 s | 3 s | 132 |
| Total | 1,200 | | | 2,244 |

`.ci/run` on a clean clone, pinned to two cores with an empty HOME, took
16 min 40 s at the first landing of the LDO core (60 um array, before
load_step and the stretch benches), of which `signoff run signoff/ldo.toml`
took 973 s. With the final core (45 um array, load_step and the three stretch
benches added) the same run took 16 min 53 s, of which the pytest run took
0.7 s, `signoff run signoff/primitives.toml` 5 s and `signoff run
signoff/ldo.toml` 992 s. The ring stand-in and the rest of `make test` took
the remaining 6 s of its 1,003 s.

small_step and startup_en were over their targets. Both were shortened
later, when the probe benches came (see below).

## Budget

The architecture note (Build and CI) plans 3,470 core-seconds of bench runs
within the 7,200 core-seconds of a 60-minute run on two cores. The benches
that exist take about 2,240 core-seconds. Still to come are the probe benches
(110 runs at up to 10 s) and the fault reruns (120 runs at 5 s), about
1,700 core-seconds at their targets, which brings the benches to about
3,950 core-seconds. That leaves roughly 3,250 core-seconds for the build,
both DRC decks, LVS, extraction and pytest, before extraction with wire
resistance lengthens every bench.

## Extracted benches

The LDO core's layout, extracted with wire resistance, holds 40,294
resistors and 1,175 capacitors; VIN and VSS carry 38,900 of the resistors,
from the tap strips and rings. Each bench was run once on the extracted core
with one ngspice thread (the extracted study run, `studies/extracted/run.py`;
the range covers its points at tt, 27 C, 1.8 V and at each row's worst point):

| Bench | Schematic, each | Extracted, each | Runs in the sign-off | Core-seconds extracted |
|---|---|---|---|---|
| regulation (and its Monte Carlo) | 0.40 s | 5.7 to 7.7 s | 540 | 3,460 at 6.4 s |
| quiescent | 0.26 s | 5.0 to 5.5 s | 30 | 160 |
| loop | 0.29 s | 65 to 205 s | 180 | 11,900 at 66 s |
| small_step | 5.9 s | 762 to 810 s | 180 | 140,400 at 780 s |
| load_step | 4.0 s | 514 to 554 s | 30 | 16,000 at 534 s |

The other benches (startup, startup_en, dropout, line_regulation, psrr,
shutdown, en_level) were not run extracted. Scaled by the same factor as
load_step, they would add far more than the whole budget again.

Once every row runs on the extracted block, the five benches above alone
come to about 172,000 core-seconds, about 24 hours on two cores, against the 50-minute
bar (6,000 core-seconds with the margin). The projection fails, and
small_step is the largest item, then load_step and loop. What would bring it
in without dropping a corner or condition:

- Fewer nodes on the supplies. The tap strips are painted as one contact
  strip each, so Magic cuts their metal at every contact. Taps with contacts
  at a coarser pitch, or an extraction of our own that keeps the signal
  nets' resistance and lumps the supplies (signoff's `extracted` setting,
  which must match the schematic and keep at least half of Magic's
  capacitance), would take the node count from about 40,000 towards the
  signal nets' 1,400 resistors. Neither has been tried.
- Shorter records where the bench's own settling check still holds:
  small_step runs 45 us at a 10 ns step and load_step 30 us.

Every row's bench instantiates ldo, which has no layout yet, so its rows run
on the schematic. The one exception is invisibility, which holds ldo_core
beside ldo. signoff hands it ldo_core's extracted netlist, and ngspice keeps
that first definition for ldo's own core too.

## The probe on the running LDO

With the probe in ldo, `.ci/run` on a clean clone of 5b3cf71 was heading
for about 85 minutes, most of the extra in the invisibility bench on the
extracted core (57 s a run). On 55da6ec, after the invisibility bench was cut
to one operating point a run and small_step to a 20 ns step bound, the whole
run took 64 min 7 s pinned to two cores with an empty HOME: pytest 74 s,
`signoff run signoff/primitives.toml` 94 s and `signoff run signoff/ldo.toml`
3,643 s. Other jobs ran on the machine's other six cores during it.

Core-seconds of each bench in that run, from the times of each run folder's
files (ngspice and the post script together):

| Bench | Runs | Core-seconds | Each |
|---|---|---|---|
| probe_ldo | 60 | 1,409 | 23 s |
| probe_sweep (with both Monte Carlo rows) | 100 | 1,230 | 12 s, 4.9 s of it the post script |
| invisibility, ldo_core extracted | 60 | 1,205 | 20 s |
| small_step, 20 ns step bound, 45 us | 180 | 954 | 5.3 s |
| startup_en | 30 | 555 | 18.5 s |
| regulation | 540 | 442 | 0.8 s |
| dropout | 15 | 422 | 28 s |
| shutdown | 60 | 239 | 4.0 s |
| load_step | 30 | 218 | 7.3 s |
| loop | 180 | 174 | 1.0 s |
| en_level | 60 | 153 | 2.6 s |
| startup | 30 | 142 | 4.7 s |
| line_regulation, quiescent, psrr | 75 | 80 | |
| Total | 1,440 | 7,223 | |

Most of the growth against the core alone is the probe. Its schematic puts
the operating point of nearly every bench into gmin stepping (359 of the 540
regulation runs, 45 of the 60 probe_ldo runs), and each point of dropout's DC
sweep as well, which is why dropout takes 28 s. The extracted invisibility
runs spend about 6 s a run reading the 2.2 MB netlist.

Then the following were cut, each checked against the longer form:

- small_step ends 20 us after the step instead of 40 us. On all 180 points of
  its rows (schematic, `signoff sim -j 6 signoff/ldo.toml small_step
  --schematic`) the output was within 1 % of the step by 8.41 us at the latest
  (3.4 us after the step, at ss, 27 C, 1.6 V, no load), the tail moved by
  less than 0.01 % of the step, and every decay ratio stayed 0. Earlier the
  step bound went from 10 to 20 ns: at ff, 125 C, 1.95 V, 0.5 mA, fs, 125 C,
  1.6 V, 1 mA and ss, -40 C, 1.6 V, no load, the output moved by at most 2 mV
  on the 100 ns edge and the peak deviation by 0.2 to 0.3 mV of 15 to 67 mV.
  ngspice's own step control still shortens the step wherever the output
  bends, so ringing of the inner loop would be followed, but no point showed
  any to test that on.
- startup_en at a 200 ns step bound instead of 50 ns. At all 30 points every
  figure moved by at most 0.3 mV, and the worst vout_20us and
  vout_20us_repeat stayed 1.1914 V. User time fell from 9.0 to 3.1 min for the
  30 runs on six cores.
- The low-range branch's fit in the reconstruction scores all candidate gate
  voltages at once over arrays. It gives the same answers to the last bit on
  60 replayed fits and byte-identical post output on six run folders, and
  takes 0.3 to 1.3 s where it took 4 to 21 s.

`.ci/run` on a clean clone of 98c4c2c, which also adds the probe's library
cells, their two planted faults and the ring-closure check, took 58 min 36 s
pinned to two cores with an empty HOME: pytest 67 s (466 tests),
`signoff run signoff/primitives.toml` 157 s (27 cells and the two faults),
`signoff run signoff/ldo.toml` 3,254 s and `make test` 3,497 s. That is
inside the 60-minute limit but above the plan's 50-minute line, so the next
bench to grow has no room left. Its benches, measured as above:

| Bench | Runs | Core-seconds | Each |
|---|---|---|---|
| probe_ldo | 60 | 1,481 | 24.7 s |
| invisibility, ldo_core extracted | 60 | 1,215 | 20.3 s |
| probe_sweep (with both Monte Carlo rows) | 100 | 996 | 10.0 s |
| small_step, 20 ns step bound, 25 us | 180 | 638 | 3.5 s |
| dropout | 15 | 448 | 30 s |
| regulation | 540 | 402 | 0.7 s |
| load_step | 30 | 252 | 8.4 s |
| shutdown | 60 | 230 | 3.8 s |
| loop | 180 | 193 | 1.1 s |
| startup_en, 200 ns step bound | 30 | 180 | 6.0 s |
| en_level | 60 | 161 | 2.7 s |
| startup | 30 | 156 | 5.2 s |
| line_regulation, quiescent, psrr | 75 | 95 | |
| Total | 1,440 | 6,447 | |

The machine's other cores were idle during this run except for light
editing. probe_ldo and invisibility are now the largest items, and the
extracted block of the layout issue will make every bench as heavy as
invisibility is today.

Tried and not taken:

- probe_ldo at a 10 ns step bound instead of 5 ns saved 15 % (17.1 against
  20.0 user-min for the 60 runs), too little for a change in the decay
  samples that the reconstruction reads.
- shutdown at a 400 ns step bound saved 58 %, but the VIN current averaged
  over the last 20 us moved by up to 16 % at ss, 125 C, 1.6 V (4.5 against
  3.8 nA), so the step stays at 100 ns.
- dropout at 10 mV steps instead of 5 mV halved its time but moved the
  figure by 5 mV at sf, -40 C (510 against 515 mV). Larger iteration limits
  (itl2 of 15 and 200) and a gmin of 1e-11 S left every sweep point in gmin
  stepping.

## Small-step bound

The small-step bench now runs three events at each point, each in its own
10 us window: a 200 uA load step with a 100 ns edge away from iload, the step
back, and a 100 fC kick into the pass gate (100 uA for 1 ns). The run ends at
31 us. VOUT and the gate are read after every event, so a point costs more
simulated time than the old 25 us record of VOUT alone.

The step bound was to follow the ring at ss, 27 C, 1.95 V, no load (about
1.75 MHz, 570 ns a period). At full load the core rings much faster, about
25 ns a period at ff, 125 C, 2 mA, and ngspice's step control does not
follow that ring at the default tolerances: abstol (1 pA) and chgtol (10 fC)
are larger than the gate node's ring currents and charges, so the step stays
at the bound. At 20 ns the planted gate capacitor then reads a ring of 1.02
after both load steps that a 2 ns run does not show, and the clean core's
decay ratio reads 0.273 against 0.174 at 2 ns. We therefore set abstol=1e-15, chgtol=1e-18
and trtol=1 for the transient and a bound of 40 ns, a fourteenth of the slow
ring. The operating point that the deck checks against the rails is solved
before the tolerances change.

### Check against 2 ns

Each run is the bench's deck as signoff wrote it for `signoff sim
signoff/ldo.toml small_step --schematic` at that point, rerun by hand in
ngspice with only the bound and the tolerances changed. The planted runs are
on a copy of the tree with tests/faults/gate_cap_vin.patch applied. Times are
ngspice's user time on one core.

| Point | Figure | 2 ns | 40 ns and tolerances | 20 ns, default tolerances |
|---|---|---|---|---|
| ss, 27 C, 1.95 V, no load | kick, VOUT | 1.547 | 1.588 | 1.561 |
| | kick, gate | 0.925 | 0.925 | 0.926 |
| | run time | 33.2 s | 4.4 s | 5.0 s |
| ff, 125 C, 1.95 V, 2 mA, planted | kick, VOUT | 0.780 | 0.780 | 1.106 |
| | kick, gate | 0.501 | 0.503 | 1.224 |
| | steps, VOUT | 0 | 0 | 1.018 |
| | run time | 32.9 s | 2.3 s | 3.8 s |
| ss, 27 C, 1.95 V, no load, planted | step, VOUT | 1.559 | 1.572 | 1.762 |
| | step, gate | 0.570 | 0.572 | 0.627 |
| | run time | 36.6 s | 3.6 s | 5.3 s |
| ff, 125 C, 1.95 V, 2 mA | kick, gate | 0.171 | 0.172 | 0.273 |
| | run time | 32.5 s | 2.8 s | 3.7 s |

At 1 ns and 0.5 ns the decay ratios of the two ff points were 0.775 and
0.170, so 2 ns is converged there. On the planted case at ss, no load the output has not
settled at the end of the step back (VOUT moves 46 mV over the window's last
microsecond at every bound), so the bench gives no figure at that point and
the row reports it as not measured, which fails the row.

### Run time

`signoff sim -j 2 signoff/ldo.toml small_step --schematic` runs the 180
points of the ringing and ringing_midload rows. With the new deck it took
4 min 28 s and 502 core-seconds (2.8 s a run with signoff's set-up and the
post script). The old deck (20 ns, 25 us, VOUT only), run the same way from a
copy of the tree, took 5 min 13 s and 589 core-seconds. The machine was
shared with other jobs during both runs. At six points run one after the
other, ngspice alone took 2.73 s a run with the new deck and 3.01 s with the
old one.

In that run every point gave a figure. Every signal was within 50 uV of its
final value 6.6 us after its event at the latest (the gate after the step
back at ss, 27 C, 1.6 V, no load), and no window's last microsecond moved by
more than 3.1 uV against the 50 uV that the measure allows.

The invisibility bench now runs both injections and the kick on both blocks.
One run with ldo_core extracted (`signoff sim -j 1 signoff/ldo.toml
invisibility --corner ss --at temp=27 --at vdd=1.95 --at iload=0`, the full
extraction of 40,258 resistors) took 55 s, of which ngspice took 48 s: 11 s
for the first AC sweep and its operating point, 7 s for the second sweep and
31 s for the kick. That is about 2.7 times the 20.3 s a run measured before,
about 3,300 core-seconds for the row's 60 points.

## The core damped at the pass gate

`.ci/run` on a clean clone of b06ea7f, started with an empty HOME and CI=true
on all eight cores of this machine and nothing else running, exited 0 after
1,785 s (29 min 45 s). pytest took 108 s (511 tests and one listed miss),
`signoff run signoff/primitives.toml` 81 s and `signoff run signoff/ldo.toml`
1,546 s, of which the spec 1,508 s; `make test` took 1,761 s, against 973 s
for the whole CI run of the last landing. The share of each bench in that
growth has not been measured. Since then the invisibility bench runs both
injections and the kick on the full extraction (51,829 resistors with the
32 um driver tail), and the small step runs three events. The run was not
pinned to two cores.

## The core with the 58.8 kOhm pull-up

`.ci/run` on a clean clone of c4bf3f7 (the kick into the gate, XRG at 8 um,
the 36 um driver tail, MPD at 1.86 um, the gate in the benches' rails
check), started with an empty HOME and CI=true on all eight cores with
nothing else running, exited 0 after 1,748 s (29 min 8 s). pytest took 93 s
(515 tests), `make test` 1,728 s, and the ldo spec 1,517 s. In a sign-off
run beside other work the invisibility bench, with its operating points
solved to a relative tolerance of 1e-6, took 5,225 core-seconds over its 60
points against 4,787 before that change; the two runs shared the machine
differently, so the difference is not a measurement of the tolerance alone.
The run was not pinned to two cores. Since 0a809bf the sweeps run at the
default tolerance again and one more operating point, at 1e-6, gives
dvout; its cost has not been measured apart from the whole run.

`.ci/run` on a clean clone of 0a809bf (the second operating point for
dvout) exited 0 after 1,866 s (31 min 6 s): pytest 89 s (515 tests), the
ldo spec 1,634 s, `make test` 1,848 s, on all eight cores with nothing else
running and not pinned to two cores. The clone of 95f3d49 before it ended
SIGNOFF FAIL at 1,738 s on rows 6 at fs, 27 C, 1.6 V, 2 mA (Reconstruction
note, Invisibility).

## KLU and the reduced core

Every bench now runs with ngspice's KLU solver (signoff's [spice] options).
We ran each bench at tt, 27 C with and without it (`signoff sim -j 1 …
--corner tt --at temp=27 --samples 0`, one run at a time on each of two
cores, with signoff/ldo.toml and a copy of it without the [spice] table):

| Bench | Points | Figures compared | Largest difference | KLU | Sparse |
|---|---|---|---|---|---|
| regulation | 4 | 4 | none | 4 s | 3 s |
| quiescent | 2 | 4 | 1 pA of probe leakage (0.041363 against 0.041362 nA) | 2 s | 3 s |
| loop | 12 | 24 | none | 13 s | 12 s |
| small_step | 12 | 84 | 0.0001 in a decay ratio (0.0486 against 0.0487, 50 uA, 1.95 V) | 41 s | 39 s |
| load_step | 2 | 8 | none | 14 s | 15 s |
| psrr | 2 | 2 | none | 2 s | 2 s |
| startup | 2 | 2 | none | 11 s | 14 s |
| startup_en | 2 | 12 | 1e-12 V | 17 s | 13 s |
| shutdown | 4 | 16 | none | 19 s | 20 s |
| en_level | 4 | 16 | none | 11 s | 12 s |
| probe_sweep | 4 | 20 | none | 42 s | 39 s |
| probe_ldo | 4 | 52 | none | 94 s | 91 s |
| invisibility | 4 | 40 | 4 nV in dvout | 261 s | 266 s |
| line_regulation | 1 | 4 | none | 2 s | 1 s |
| dropout | 1 | 5 | none | 6 s | 6 s |

"None" means equal to every printed digit. The invisibility deck sets KLU
itself, so its two runs differ only in the order of their options. On the
schematic KLU saves nothing; it is for the extracted netlists.

On the extracted core at tt, 27 C, 1.8 V, 2 mA, both with KLU, the reduced
netlist (layout note, Reduced extraction) ran small_step in 25.0 s against
43.5 s for Magic's full netlist, load_step (from no load) in 70.3 s against
114.5 s, the loop in 11.3 s against 23.5 s and regulation in 3.5 s against
4.6 s (`studies/extracted/reduce_compare.py`, two runs at a time). On the
schematic the same points take about 3.4, 7.5, 1.1 and 0.8 s, so the reduced
core is still 5 to 10 times slower than the schematic.

The other benches were not timed on the reduced core. Scaling the schematic
sign-off's 6,447 core-seconds (the bench table of the probe on the running
LDO, less invisibility, which is already extracted) by 7 gives about 37,000
core-seconds for the ldo sign-off with every row extracted, about twice the
eight-core budget of 19,000 and five times the two-core goal. The cause is
the reduction's size, not the solver: the supplies keep 15,396 resistors (11,782 on VIN, 3,614 on VSS)
within the 10 % rule, and sharing each eliminated node's capacitance among
its neighbours turned 1,177 capacitors into 10,017. The probe's extraction
will add to it.

`.ci/run` on a clean clone of 848285f (KLU, the probe's P-low node set,
sweeps held inside the rails, `make extracted`), started with an empty HOME
and CI=true on eight cores, exited 0 after 3,243 s (54 min 3 s): pytest 95 s
(548 tests), primitives 86 s, the ldo sign-off 3,005 s and `make test`
3,223 s. For its first 41 minutes a second `.ci/run`, of 93c6e93,
shared the machine, with 16 ngspice runs on eight cores, so this time is not
a measure of the change. The ldo sign-off of c10e307, run beside a pytest run and two ngspice runs, with ldo_core
on its reduced extraction, took 1,153 s.
