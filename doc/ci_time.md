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

## Budget

The architecture note (Build and CI) plans about 1,160 bench runs for the
LDO, 3,470 core-seconds at the target time of each bench. Nothing of that is
built yet, so the whole budget is still open. Each bench's time is added here
when it lands, with the extrapolation to two cores.
