# CI time

CI must end within 60 minutes on a 2-core machine, which is 7,200
core-seconds for everything. The figures below come from `.ci/run` on a clean
clone of main, pinned to two cores with `taskset -c 0,1` and started with an
empty HOME.

## Measured

| Step | Time | Run |
|---|---|---|
| venv and pip install | 9 s | `.ci/run`, generator core landing |
| pytest (40 tests) | 0.4 s | same |
| netlists and layouts | 3 s | same |
| `signoff run signoff/primitives.toml` (7 cells, 1 bench at 3 corners) | 5 s | same |
| `signoff run signoff/ldo.toml` (no bench yet) | 0 s | same |
| ring stand-in (`make device-free`) | 1 s | same |
| whole `.ci/run` | 18 s | same |

## LDO benches

One run of each bench was timed on its own (one ngspice thread, tt, -40 C,
1.6 V), from the run folders of the schematic-level sign-off run. The count
is the number of runs that `signoff run signoff/ldo.toml` makes for the
locked and project rows of this bench, Monte Carlo samples included.

| Bench | Runs | Time each | Target | Core-seconds |
|---|---|---|---|---|
| regulation (operating point, 40-sample Monte Carlo) | 540 | 0.46 s | 1 s | 248 |
| quiescent | 30 | 0.25 s | 3 s | 8 |
| loop (with the post script) | 180 | 0.3 s | 3 s | 54 |
| small_step | 180 | 5.7 s | 3 s | 1,020 |
| startup | 30 | 2.7 s | 3 s | 82 |
| startup_en | 30 | 10.2 s | 3 s | 305 |
| Total | 990 | | | 1,717 |

The whole schematic-level `signoff run signoff/ldo.toml` took 4 min 16 s on
8 cores and 31.8 core-minutes (1,908 core-seconds, the benches plus
netlisting and start-up of each run). On two cores that is about 16 minutes.

small_step is over its target. It has no samples to cut, and its 10 ns
time step must stay fine enough to resolve ringing of the inner loop near
40 MHz, so it stays as it is for now. startup_en is over its target because
VIN ramps for 200 us before EN rises.

## Budget

The architecture note (Build and CI) plans 3,470 core-seconds of bench runs
within the 7,200 core-seconds of a 60-minute run on two cores. The benches
that exist take 1,717 core-seconds. Still to come are load_step (30 runs),
the probe benches (110 runs at up to 10 s), the stretch rows and the fault
reruns, about 2,000 core-seconds at their targets, which brings the benches
to about 3,700 core-seconds. That leaves roughly 3,500 core-seconds for the
build, both DRC decks, LVS, extraction and pytest.
