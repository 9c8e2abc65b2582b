# laostackpump: 4.5 V boost supply for SKY130

laostackpump is a charge-pump boost supply IP in SKY130 for an industrial
sensor-node chip. It runs from one 1.55 V primary cell (1.45 to 1.65 V,
-40 to 105 C) and regulates its output to one of eight settings from 3.8 to
4.5 V. Four identical three-stage stack-up pump modules, clocked a quarter
period apart at 2 MHz, are gated on and off together by a Schmitt-trigger
comparator that watches a res_xhigh_po divider of the output (pulse
skipping). The circuits are hand-written SPICE on the kit's devices.

```
 clk 8 MHz -> clkgen -> ck0..ck3 (2 MHz, 0/90/180/270 deg) -> pump_module x4 -> out
                ^ run_k = en_k & (pump_on | force)                         |
 force, en0..3 -+                                                          |
 pump_on <- comparator <- tap <- divider (14 MOhm, 8 taps, speed-up cap) <-+
              ^ vref 0.4 V     ^ sel0..2         monen -> mon (out/12), bleed
              bias (beta multiplier) -> comparator tail
```

## 1 Results

The figures below come from the schematic (no layout is drawn yet), each
from the sign-off run of the bench and corner named. Rows are the
specification's and sit at the 4.5 V code unless a code is given.

| Row | Limit | Result (schematic) | Run |
|---|---|---|---|
| codes_tt, each code against its setting | at most 3% | 0.004 to 0.17% | regulate, tt_1v55_27c, codes 0 to 7 |
| vout_20u, output at 20 uA | 4.365 to 4.635 V | 4.480 to 4.508 V | regulate, all five corners |
| vout_20u_mismatch, four samples a corner | 4.365 to 4.635 V | 4.472 to 4.513 V | regulate, 20 fixed-seed samples |
| load_4v4, load at 4.4 V, forced on | at least 40 uA | 80.0 uA, 80.9 uA | forced, ss_1v45_m40c, ss_1v45_105c |
| efficiency_20u | at least 20% | 50.2 to 58.4% | regulate, all five corners |
| ripple_2n, 20 uA into 2 nF | at most 80 mV | 40 to 50 mV, **99.6 mV at ss_1v45_m40c (not met)** | regulate, all five corners |
| divider_current, tc put back | at most 0.5 uA | 0.237 to 0.453 uA | regulate, all five corners |
| startup_200p, 0 V to 4.05 V | at most 15 us | 5.05 to 7.06 us | startup, all five corners |
| idle_current, no load | at most 10 uA | not measured, the run exceeds its 15-minute budget (open) | idle, tt_1v55_27c |
| bias_startup | at most 5 us | 1.22 to 1.64 us | bias, all five corners |
| restart_4v4 (project row), out back after a restart | 4.365 to 4.635 V | 4.475 to 4.515 V, lowest 4.221 V on the way | restart, all five corners |
| load_4v4_stretch | at least 60 uA | 80.0 uA | forced, ss_1v45_m40c |
| ripple_2n_stretch | at most 30 mV | 40 to 99.6 mV (not met) | regulate, all five corners |

The model, test-mode, logic and flow rows have no bench yet and are open.

divider_ua is the string current with the kit's tc1 and tc2 of
res_xhigh_po put back from the corner's temperature and sheet resistance,
because ngspice drops them from that resistor's model. The regulate and
idle figures are taken over whole burst cycles by meas/bursts.py.

The CPU time of one run of each bench at tt_1v55_27c is given below, from
the sign-off run on 8 cores.

| Bench | Simulated time | CPU time at tt_1v55_27c |
|---|---|---|
| regulate | 30 us | 8.7 min (7.3 min for the code 7 run) |
| startup | 20 us | 5.5 min |
| restart | 15 us | 4.6 min |
| forced | 10 us | 3.6 to 4.0 min (slow corners) |
| idle | up to 300 us | over 60 min, stopped at its budget of 15 min |
| bias | 20 us | 1 s |

The whole sign-off runs 52 transistor-level simulations and takes about
55 minutes on 8 cores with the idle run stopped at 15 minutes. The core's
decks are about twice as slow as their budgets, which is an open item.

Open items, with the figures of rows not met yet, are listed in
signoff/pending.

## 2 Running it

The sign-off tool `signoff` is required; the project builds on it and does
not ship it. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the open list, signoff/pending, which the
test command prints. ngspice and the SKY130 kit under `$PDK_ROOT` are
required too.

| Command | What it does |
|---|---|
| `make regulate` | Main job: the regulate bench at tt_1v55_27c, printing its figures |
| `make test` | Every bench at every corner through `signoff run`, then the open items |
| `make bench BENCH=startup CORNER=ss_1v45_m40c` | One bench at one corner |

On a fresh machine, `bash .ci/run` installs what is missing (make,
python3, patch and pytest) and runs `make test`.

## 3 Files

| Folder | Contents |
|---|---|
| ip/ | One block a file: bias, clkgen, comparator, divider, lsdrv, phasegen, pump_module, and boost_core that wires them |
| benches/ | ngspice decks of the rows and the block benches |
| meas/ | bursts.py, the whole-burst-cycle figures of regulate and idle |
| tests/ | pytest tests of the measurement script |
| signoff/ | boost.limits.toml (locked copy of the specification's rows), boost.toml, pending |
| doc/ | design_review.rst and design_notes.rst |
